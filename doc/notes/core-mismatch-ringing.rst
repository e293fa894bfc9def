Lock rang past the window with mismatch at ss_hot
=================================================

A 16-sample mismatch run of the divide bench at ss_hot (code 5), on a draw
other than those kept here, did not divide 5.06 GHz at 200 mV. The swing was
full, but the largest output period error in the window was 1.17% against the
1% allowed, and a second sample reached 0.81%. The output period rang at
about 0.5 GHz and was still decaying at 8 ns. This is the ringing of
core-lock-ringing.rst, and CI did not see it because it runs mismatch only at
tt.

The ringing is a decaying tone pair at about 0.5 GHz and fin - 0.5 GHz, what
is left of the beat mode of core-beat-mode.rst. A spectrum of the output of
the worst sample we found (seed 1, sample 10001, 0.35%) shows a 5.5 mV tone
at 0.5 GHz from 6 to 12 ns that falls to 0.3 mV by 18 ns, while the
sidebands at fout +- 0.5 GHz stay below 0.2 mV, so the period error is the
baseband tone and not a slow swing of the locked mode. The 0.5 GHz leg of the
pair passes the return's high-pass (gate-bias resistors against the return
MIMs and the gm gates), and the 4.56 GHz leg passes the TIA's low-pass. The
quad's mismatch adds a direct path for the 0.5 GHz tone, so some samples
decay more slowly than the nominal circuit.

On copies of that sample's extracted core with one size edited
(runs/mismatch_ringing.md), the gate-bias resistors set the damping, as they
did at ss_cold. Going from 461 to 430 ohm (at ss 85 C) cut the period error
from 0.35% to 0.12%, and 376 ohm to 0.017%. A 98 fF TIA low-pass in place of
72 fF gave 0.23% and cost 12% of the swing. The trim code's excess gain at
200 mV is not the cause: code 4 gave 0.32% and code 6 gave 0.26%. The
smaller return MIM damps the tone too, but it took ss_hot's 90 mV trim
before (runs/return_corner.md).

Every step down in resistance also slows the growth of the divided mode at
ss_hot, 5.06 GHz and 90 mV, where the trim is decided. At code 5 it grew at
0.37/ns with 461 ohm, 0.30/ns with 430 ohm and 0.14/ns with 376 ohm, and at
376 ohm code 6 did not divide there. So we took the smallest step that
damped the worst sample well.

Fix: the gate-bias resistors are 2.85 x 2.0 um, about 370 ohm at tt and 430
ohm at ss 85 C, which raises the return's corner by 7 to 10%. The 1.41 um
body was already at the shortest length that passes Magic's poly.1a, so the
resistor is wider. The recorded trim codes stay 0, 0, 5 and 0.
