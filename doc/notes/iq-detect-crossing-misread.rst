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

Both flip-flops are clocked and sampled correctly at the locked corners, so
the reading stage is the likely cause: four pairs share one tail into PMOS
diode loads, and a push-pull stage with a 2:1 push turns the difference into
a CMOS level. A slow NMOS against a fast PMOS (sf) and lower poly resistance
(ss_hot_low) both shift that balance towards "bad". This has not been mended
yet. The next step is a margin study of that stage over the crossings, for
example a push ratio nearer 1:1 with a small hysteresis, and then the
detector bench and divide_iq at every crossing.
