Lock rang for 10 ns at high drive
=================================

The after-fix lock map at ss_cold (extracted, code 0) divided 4.4 to 5.4 GHz
at 90 and 120 mV but missed 5.1 to 5.4 GHz at 200 mV and 5.3 to 5.4 GHz at
300 mV. The swing there was full (about 550 mV), and the budget gave a margin
near 4, so this was no lack of gain. The output period rang about 2% peak to
peak with a period of four to five output cycles (about 0.5 GHz) and decayed
over 10 to 15 ns, so the largest period error from 8 ns was 1.1 to 1.9%.
5.06 GHz at 200 mV, a point of the divides row, passed with 0.92%. At ss_hot
the first trim on the extracted core (code 4) showed the same ringing at
5.06 GHz and 300 mV (0.94%), and code 3 missed there (1.13%). At 90 mV the
lock was clean at both corners.

This is what is left of the beat mode of core-beat-mode.rst. A tone pair at
about 0.5 GHz and fin - 0.5 GHz still passes the return's high-pass corner
(0.9 GHz with 476 ohm against the MIM and the gm gates), so it does not grow
but decays slowly. At high drive the quad and the gm pair switch hard, and
the lock starts with a larger error in that pair.

Runs on copies of the extracted core with one size edited
(runs/return_corner.md) showed the corner to be the knob. A longer
gate-bias resistor (1.5 um) made the ringing sustain (7.3% period error). A
shorter one (0.5 um) cut it to 0.11%. A smaller return MIM damped it best but
took the gain that ss_hot needs at 90 mV (with 10 x 10 um no code up to 7
divided 5.06 GHz there).

Fix: the gate-bias resistors are 1.41 x 0.55 um (about 0.4 kohm, corner near
1.1 GHz). 0.5 um is the kit generator's shortest length, but its body fails
Magic's P+ poly.1a rule, and 0.55 um passes. The trim at ss_hot moves up one
code to make up the gain at 5.06 GHz and 90 mV.
