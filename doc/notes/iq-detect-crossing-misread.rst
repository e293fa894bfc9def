Quadrature detector misreads a lagging Q at two crossing corners
================================================================

The receive mode's benches were run at the six crossing corners once the
four locked corners were met (runs/crossings.md, commit 7dbb2d4). The
coupling met its limits everywhere, and four crossings met every receive
row. At ss_hot_low (ss, 85 C, 1.71 V, low passives) and sf_tt the detector's
own bench, with Q lagging I by exactly 90 degrees at 300 mV pp, held iq_lag
low and restarted every period (4 and 3 restarts in 120 ns). In rivdiv the Q
core was then restarted inside divide_iq's window, and Q did not divide
there (-4.1 and -18.8 dB against I).

Both flip-flops read correctly there: at ss_hot_low lead_n stood 0.14 V
above lead_p and lag_p 0.19 V above lag_n. The fault was in the reading
stage. Its PMOS diode loads (2/0.35 um lvt) carried the whole 100 uA tail and
needed about 1.0 V of source-gate voltage at ss and 85 C, so the good node
sat at 0.68 V against a tail at 0.61 V. The good pairs had 0.07 V across
them (0.03 V at sf_tt, where the slow NMOS raises the tail), ran in triode,
and the bad side kept enough current to win the 2:1 push (x at 1.31 and
1.18 V). At the locked corners the larger latch swing at high poly
resistance hid the same lack of drain room.

Margin study on the detector's bench, case 1 (schematic), with the
flip-flop reading stage of commit 7c05daf and only its loads and tail
changed:

.. list-table::
   :header-rows: 1

   * - Reading stage
     - Corner
     - Pair drain room (V)
     - x (V)
   * - 2 um loads, 100 uA (commit 7c05daf)
     - ss_hot_low
     - 0.07
     - 1.31
   * - 2 um loads, 100 uA (commit 7c05daf)
     - sf_tt
     - 0.03
     - 1.18
   * - 8 um loads, 100 uA
     - ss_hot_low
     - 0.32
     - 0.36
   * - 4 um loads, 50 uA
     - ss_hot_low
     - 0.26
     - 0.16
   * - 4 um loads, 50 uA
     - sf_tt
     - 0.10
     - 0.02

The reading stage now runs at 50 uA with 4 um lvt diodes, and its push and
pull are 1:1 copies, because the stage was rebuilt at the same time around
the still-I latch (doc/notes/iq-detect-still-clock.rst).

On commit 80fd019 the detector's bench reads cases 1, 2, 3 and 7 correctly
at all six crossings (``signoff sim benches/crossings.toml iq_detect
--corner ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_low,sf_tt,fs_tt
--samples 0 --at case=1,2,3,7``). In rivdiv (``signoff sim
benches/crossings.toml divide_iq --corner ss_hot_low,sf_tt --samples 0``,
extracted cores) both outputs now divide with Q lagging at both corners. At
sf_tt the phase error is 0.46 degrees and the amplitude ratio 0.003 dB. At
ss_hot_low they are 2.81 degrees and -1.26 dB (1187 and 1049 mV pp), over
the crossing rows' 2 degrees and 0.5 dB. Whether a restart fell inside that
run, or the Q core is simply weaker there, was not looked at yet.
