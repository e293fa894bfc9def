Loop out of gain at 85 C and low drive
======================================

After the receive mode put the idle Q side on the I loop's nodes, three
cases failed at 85 C and 1.71 V, each on the whole rivdiv with the extracted
core, in transmit mode:

- The trim search at ss_hot found no code. 5.06 GHz at 90 mV did not divide
  at any code from 0 to 7, while codes 6 and 7 divided 4.70 GHz. The
  recorded code 5 came from a search on the circuits before the receive
  mode, and make trim was not part of CI, so nothing showed it.
- At ss_hot_low (ss, 85 C, 1.71 V, low poly) the sensitivity at 4.88 GHz was
  192.6 mV at code 5.
- At ff_hot_low (ff, 85 C, 1.71 V, low poly) it was 134.7 mV at code 0.

The last two are from `signoff run signoff/crossings.toml` on commit d0733b0,
the first from the trim rows of signoff/rivdiv.toml on the same commit.

Cause
-----

We opened the loop at fb (benches/open_loop.spice with the quad's LO, the
TIA output and the TIA input saved) and read each stage's phasor at fout,
4.88 GHz and 120 mV, extracted core:

=========== ============== ============ ================ ==========
Corner      LO at the quad TIA out / fb follower out/in  out / fb  
=========== ============== ============ ================ ==========
tt          176 mV         2.14         0.75             1.61
ss_hot      170 mV         1.64         0.76             1.25
ss_hot_low  171 mV         0.89         0.76             0.68
ff_hot_low  174 mV         1.29         0.77             0.99
=========== ============== ============ ================ ==========

The buffer and the followers held, and the mixer lost the gain. The
constant-gm bias raises every current at 85 C and with low poly resistance
(in the schematic's operating point the quad carried 0.83 mA a side at
ss_hot_low against 0.55 mA at tt), so the quad's overdrive rose from 0.13 V
to 0.20 V. A 120 mV input puts about 170 mV at the quad's gates, which half
switches a quad that needs about 0.29 V, and a half switched quad converts
in proportion to its LO over its overdrive. The gm pair also sat at the edge
of saturation there (vds less vdsat 0.02 V). In the budget the same ss die
gave g1 = 0.93 at 1.89 V and 1.25 at 27 C, against 0.68.

Attempts
--------

Each as the division margin of the loop budget (tools/budget.py, extracted,
loop opened at fb), where about 1.06 divides in the bench. The three cases
read 0.93 (ss_hot, 5.06 GHz, 90 mV, code 5), 0.69 (ss_hot_low, code 5) and
1.02 (ff_hot_low, code 0) before.

1. The whole bias lower, with the reference resistor 17% and 33% longer.
   ss_hot_low rose to 0.94, but ss_hot fell to 0.80 and 0.65 and
   ff_hot_low to 0.99 and 0.84, since the loop needs the current at
   5 GHz.
2. The LO's common mode raised for the gm pair's drain room, as a trial
   with an ideal 0.8 mA pulled up at each buffer output. ss_hot_low only
   reached 0.80.
3. The quad twice as wide at 0.15 um (72/0.15). With the extracted netlist's
   devices resized, ss_hot_low read 1.18 and ff_hot_low 1.30, but its drains
   loaded the TIA input, and the TIA's return ratio fell to 0.88 at
   ff_hot_low, so the TIA had no unity crossing there. Drawn, the wider quad
   also brought the input buffer's pole from 5.5 to 4.0 GHz at ss_hot, and
   ss_hot at 5.06 GHz read only 1.03.

Fix
---

- The quad is 72/0.18 um, twice the width at its old length, for a lower
  overdrive at every corner.
- The input buffer's pair is 96/0.15 um at the same 1.5 mA a side, with
  0.8 pF input MIMs. Past its pole the buffer's gain is about gm over the
  quad's gate load, and the wider pair has more gm at the same current.
- The TIA's low-pass MIM is 5 x 5 um (about 50 fF) instead of 6 x 6 um. The
  wide quad takes the 3 fout round trip at ff_cold down (\|g13 g31\| 1.35
  against 1.50 at 4.70 GHz, 200 mV), so less low-pass is needed.

Extracted margins after the fix (commit b5cc2fd): ss_hot at 5.06 GHz and
90 mV 1.20 at code 5 and 1.11 at code 3, ss_hot_low 1.27, ff_hot_low 1.52,
ff_cold at 4.70 GHz 1.98 (200 mV) and 1.99 (300 mV). The TIA's return ratio
at DC is 1.27 (ff_hot_low) to 2.28 (ss_cold), against 2.0 to 2.7 with the
old quad. make trim gives 0, 0, 4 and 0, and the crossing sensitivity is
109.5 mV at ss_hot_low and 94.6 mV at ff_hot_low.

The trim search now runs at the four locked corners in CI (rows
trim_search and trim_recorded), so a recorded code that today's search
would not give fails CI, and the crossing rows hold 120 mV at ss_hot_low and
ff_hot_low.

Beside CI
---------

Runs outside CI on commit 481b0a5, extracted core: the band-edge mismatch
row at ss_hot (5.06 GHz, 200 mV) on another draw (``--samples 16 --seed 2``)
divides in all 16 samples. The receive mismatch run at tt on another draw
(8 samples, seed 2) reads 0.62 to 1.95 degrees and at most 0.38 dB. At
ff_cold, which CI does not run in receive mismatch, 16 samples all divide
with Q lagging, and one reads 3.06 degrees against the 3 degrees allowed at
tt (0.01 to 3.06 degrees, at most 0.72 dB). All six crossing corners meet
every row of benches/crossings.toml (runs/crossings.md).

The trim is recorded at each corner's own temperature. As a check of a die
trimmed once at room temperature, the search at 27 C and 1.8 V (ss with high
passives, ff with low) gives code 0 for both. An ss die at code 0 then
divides 4.88 GHz at 110 and 120 mV at ss_hot but not at 100 mV, and at 120 mV
but not at 110 mV at ss_hot_low (divide bench, commit 61cdc5d), so the
sensitivity holds there with little room. The ff die's room code is the
code that ff_cold already uses.
