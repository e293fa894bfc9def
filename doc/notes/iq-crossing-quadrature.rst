Q core starved by its steering switches at ss_hot_low
=====================================================

At the crossing ss_hot_low (ss, 85 C, 1.71 V, low poly and MIM) receive mode
divides with Q lagging, but Q settles 2.81 degrees off quadrature and
1.26 dB below I (1184 and 1046 mV pp), against the crossing rows' 2 degrees
and 0.5 dB. At ss_hot, the same process, temperature and supply with high
passives, the error is 0.93 degrees and 0.03 dB. The detector does not
restart the Q core in that run (q_on stays above 1.709 V from 20 ns on), so
the Q core is simply weaker.

Runs
----

All on commit 86ef025, extracted cores and the other blocks from their
schematics, 4.88 GHz and 200 mV:

- ``signoff sim benches/crossings.toml divide_iq --corner ss_hot_low
  --samples 0 -j 2`` (the bench as it stands, iq_en rising at 10 ns, 69 ns)
  gives the same 2.81 degrees and -1.26 dB as the earlier 1 ns deck.
- Scratch copies of the run.sp that signoff wrote for that run, beside its
  .spiceinit, with a zero-volt source in each of the ten bias lines from the
  bias block to the two cores and ``.save`` of the bias block's cascode
  nodes. One copy at ss_hot_low, one with the res and cap files swapped for
  ss_hot. Currents and voltages are averages over 50 to 69 ns.

Cause
-----

The Q core's three source mirrors (mixer tail, TIA tail, followers) reach
the core through the NMOS steering switches Xmixq_on, Xtiaq_on and
Xfolq_on, lvt, 4 and 8 um wide, gate at vdd. The I lines have no switch.
With low poly the constant-gm reference runs about 55% above its ss_hot
current, so the core's NMOS reference diodes sit at 0.90 to 0.97 V and
pcasc falls to 0.38 V. A switch whose source sits at 0.9 V has only about
0.8 V of gate drive, and at 72 to 104 uA it saturates and behaves as a
source follower. Its drain, the PMOS cascode's drain, then rises until the
cascode is in triode and the mirror gives up current.

.. list-table::
   :header-rows: 1

   * - Line
     - Corner
     - I (uA)
     - Q (uA)
     - Switch drop (mV)
     - Q cascode Vsd (mV), I's in brackets
   * - mixer tail
     - ss_hot_low
     - 71.7
     - 63.3 (-11.8%)
     - 440
     - 69 (312)
   * - TIA tail
     - ss_hot_low
     - 103.8
     - 81.9 (-21.1%)
     - 458
     - 44 (237)
   * - followers
     - ss_hot_low
     - 88.0
     - 79.8 (-9.2%)
     - 382
     - 65 (262)
   * - mixer tail
     - ss_hot
     - 46.4
     - 46.4
     - 84
     - 362 (443)
   * - TIA tail
     - ss_hot
     - 67.2
     - 67.1
     - 95
     - 287 (378)
   * - followers
     - ss_hot
     - 56.9
     - 56.9
     - 56
     - 346 (400)

The two sink lines (Xmixpq_on, Xtiapq_on) drop 40 to 48 mV, and their
currents match I's within 0.03% at both corners. The Q input buffer's line
(Xbufq_on, 4 um) is short as well: loq sits 31 mV above lo at ss_hot_low,
so the Q buffer's tail is about a tenth low.

The TIA is hit hardest. Its tail is 60 times ib_tia while its PMOS top feed
(30 times ib_tiap a side, a sink line that matches) is unchanged, so the
loads lose most of their current. The Q TIA's output common mode rises by
133 mV and its input (cpl) by 180 mV. With a weaker mixer and TIA the Q loop has less gain
and another phase than I. At 85 C and 1.71 V the loop has its smallest
division margin (1.06 at ss_hot), so that shows as 1.26 dB and 2.8
degrees.

A second, smaller difference seen in the same runs: the Q core's gm-gate
bias (vgm_local) is still settling from the Q turn-on at the end of the
record, 22 mV below I's at ss_hot_low and 88 mV below at ss_hot (0.83 V at
30 to 35 ns, 1.01 V at 60 to 69 ns against 1.08 V). It does not decide the
error here, since ss_hot meets its limits with the larger offset.

Fix tried
---------

In a scratch copy of the tree, every source-side steering switch of the Q
side was made 4 times wider, its matched off switch with it: Xmixq_on,
Xbufq_on and Xdet_on from 4 to 16 um, Xtiaq_on and Xfolq_on from 8 to
32 um. Nothing else changed.

At ss_hot_low the Q lines then read 73.7, 104.7 and 90.3 uA against I's
73.8, 106.7 and 90.4 uA. The TIA line is still 1.9% short, because its
switch drops 172 mV at 105 uA and leaves its cascode 119 mV. loq sits
0.5 mV from lo.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase error (deg), before
     - Phase error (deg), widened
     - Amplitude ratio (dB), before
     - Amplitude ratio (dB), widened
   * - ss_hot_low (crossings)
     - -2.81
     - -0.13
     - -1.26
     - +0.08
   * - tt
     - -0.58
     - -0.64
     - +0.002
     - +0.003
   * - ss_cold
     - -0.79
     - -0.86
     - -0.016
     - -0.017
   * - ss_hot
     - -0.93
     - -0.96
     - -0.029
     - -0.026
   * - ff_cold
     - -0.23
     - -0.29
     - +0.016
     - +0.017

Each row is divide_iq at 4.88 GHz, and both outputs divide with Q lagging
in every run. The locked corners were run with ``signoff sim
signoff/rivdiv.toml divide_iq --corner tt,ss_cold,ss_hot,ff_cold
--samples 0 --at fin=4.88e9 --at vin=0.2`` before the change, and without
``--at`` after it (ff_cold 4.88 GHz on its own, 5.06 GHz at ff_cold not
run). With the change the other points read -0.64 and -0.64 degrees at tt
(4.70 and 5.06 GHz), -0.84 and -0.89 at ss_cold, -0.94 and -0.97 at
ss_hot, and -0.29 at ff_cold, 4.70 GHz, all within 0.035 dB. The change
adds 0.03 to 0.07 degrees at the locked corners. That was not looked
into.

The transmit divide bench at ss_hot (``signoff sim signoff/rivdiv.toml
divide --corner ss_hot --samples 0 --at fin=4.88e9 --at vin=0.2``) gives
940.05 mV pp and 13.408 mA with and without the change. The receive supply
current at ss_hot_low rises from 36.4 to 38.6 mA, the current the Q core
was meant to draw.

Not run with the change: the other receive benches (iq_restart, iq_quiet,
the mismatch run, testmode), the transmit rows other than that one run, and
the other crossings. The test path's steering switches (Xpre_on, Xc2c_on,
4 um) are of the same kind and carry the same extra current at ss_hot_low,
and test mode was not run there.

Fix
---

The source steering switches of the bias block are now sized at ss, 85 C
and low poly: Xmixq_on, Xbufq_on and Xdet_on 16 um, Xfolq_on 32 um and
Xtiaq_on 48 um (its line carries the most current), each ``_off`` switch
with its own. The test path's Xpre_on and Xc2c_on are of the same kind and
went to 16 um too, although test mode was not run at ss_hot_low.

On the changed bias block ``signoff sim benches/crossings.toml divide_iq
--corner ss_hot_low,sf_tt,ss_cold_low,ff_cold_high,ff_hot_low,fs_tt
--samples 0`` gave, at 4.88 GHz and 200 mV, both outputs dividing with Q
lagging at every crossing, with phase errors of 0.06 (ss_hot_low), 0.52,
0.12, 2.00 (ff_cold_high), 0.21 and 0.78 degrees and amplitude errors of
at most 0.09 dB. The figure at ff_cold_high is the settling residue at the
end of the record, as at the locked corners, and sits at the limit. The
rows at the locked corners are in the CI run (runs/ci.md).
