Prescaler bias: settling after test_en
======================================

Symptom
-------

After test_en rose, the test path took hundreds of nanoseconds to reach its
operating current. The testmode bench waited 140 ns before it started a
window and ran for 275 ns, which made its eight runs the longest of CI.

The review bench ``prescaler_bias`` steps test_en on the whole rivdiv with no
VCO input and reads the supply current, ib_pre and pgate. On the old circuit
the supply current came within 2% of its final step 235 to 397 ns after
test_en, and ib_pre within 2 mV after 144 to 309 ns (table below).

Cause
-----

The slow node was the test mirrors' gate line (pgate_test), not the
prescaler's tail gates. It was switched onto pgate through a 1 um
transmission gate. At ss_cold pgate sits at 0.81 V, where neither device of
that gate has much overdrive, so pgate_test crept down towards pgate. It was
at 1.11 V 10 ns after test_en and 0.95 V after 70 ns, and still 3 mV above
pgate after 300 ns.

The line also carried about 1.2 pF of mirror gates, held at vdd while off.
When the switch closed that charge went into pgate, which rose by 40 to
47 mV at every corner. Every mirror of the bias block lost current (at
ss_cold the whole circuit's supply current fell from 7.6 to 5.8 mA), and the
constant-gm loop took well over 100 ns to pull pgate back.

The tail gates themselves cost little. Once the feed is steady, ib_pre
charges them (about 0.5 pF) from 34 uA at ss_cold in about 18 ns, so no
follower on the tail gate line was needed.

Fix
---

The two test mirrors (Xpre_p and Xc2c_p with their cascodes) now have their
gates on pgate in both modes, and test_en only steers their current. In test
mode Xpre_on and Xc2c_on pass it to ib_pre and ib_c2c. In normal mode
Xpre_off and Xc2c_off send it to a dump diode (Xdump, two 8/0.5 units at
100 uA), which holds the cascode drains at their test-mode level. The
mirrors, pgate and pcasc therefore see no step when test_en changes.

We first tried cutting the current with a switch at the cascode drain and
no dump. pgate then fell by 19 mV at ss_cold as the mirrors left triode, and
the supply current still needed 200 ns to settle, so the dump is needed.

The switches are LVT NMOS (4/0.15) because a standard PMOS at the ib_pre level
dropped 0.3 to 0.4 V at the slow corners and left the cascode in triode at
ss_hot. The LVT NMOS drops 13 to 44 mV, and the cascode keeps at least
0.26 V over its saturation voltage (operating point at ss_cold, ss_hot and
ff_cold).

The dump costs 0.1 mA in normal mode (69 uA at ss_cold to 103 uA at
ff_cold). With test_en low the divider's bias lines (ib_buf, ib_mix,
ib_mixp, ib_tia, ib_tiap, ib_fol, vgm) are within 5 uV of their old levels
at all four corners (operating point, schematic with the extracted core).
ib_pre now rests at 2 to 44 mV in place of 0.16 to 0.24 V, so the
prescaler's tails are further off than before.

Results
-------

From ``signoff sim signoff/rivdiv.toml prescaler_bias --samples 0`` at each
corner, bias block, prescaler and converter from their schematics with the
extracted core (runs/prescaler_bias.txt). The old circuit was run with a
620 ns record. Times are from test_en.

=========  ==================  ==================  ==================
corner     supply within 2%    ib_pre within 2 mV  largest pgate move
           (ns), old / new     (ns), old / new     (mV), old / new
=========  ==================  ==================  ==================
tt         275 / 15.3          172 / 14.4          46.9 / 0.11
ss_cold    397 / 28.8          309 / 19.3          39.9 / 0.11
ss_hot     333 / 17.7          206 / 16.3          43.8 / 0.12
ff_cold    235 / 13.8          144 / 13.1          45.9 / 0.11
=========  ==================  ==================  ==================

The crossing corners were not run on this bench.

Testmode bench
--------------

With the bias settled under 30 ns after test_en, the testmode bench raises
start at 3 ns, so the window opens on the clk_ref edge at 45 ns and done
rises near 125 ns. The run ends at 130 ns in place of 275 ns. One run with
200 mV now takes about 130 s of CPU in place of about 270 s, and one with no
input about 90 s in place of about 190 s (user time of ``signoff sim`` on a
shared machine).

With no input, nothing in the whole circuit unbalances the prescaler's
latches, so they can come up balanced and sit there through the window,
counting nothing for the wrong reason. The bench therefore kicks them at
35 ns, after the bias has settled and before the window, with 5 uA each way
for 250 ps into the q nodes of the first and third stages. The
prescaler_idle bench gets the same kick at 10 ns. It moves q1 by about
20 mV and q3 by about 40 mV, and a sound prescaler is back in its held state
within a nanosecond.

After the change testmode counts 6 with pass 1 at all four corners with
200 mV at 4.88 GHz, and 0 with pass 0 with no input. prescaler_idle counts
no pre_clk edge at the four corners and in the 16 mismatch samples at tt,
ss_hot and ff_cold (``signoff sim``, schematic prescaler and converter, with
the extracted core in testmode).
