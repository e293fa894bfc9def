Loop settled into a beat mode instead of dividing
=================================================

The first closed loop at tt, with ideal bias currents, gave a large output at
fin with a slow beat (about 80 MHz, then 0.6 to 0.9 GHz as the return's corner
moved up) and nothing at fin/2. The return then had a 30 kohm bias resistor
(high-pass corner near 10 MHz), and the TIA and followers were flat to about
8 GHz.

A Miller loop can oscillate on any pair of tones at f and fin - f, and a tone
at f also makes fin + f. With a flat response the pair near f = 0, fed from
both sidebands at fin - f and fin + f, had more gain than the divided tone at
fin/2 and took over. The loop must select fout. We moved the return's corner
up to about 1 GHz (0.5 kohm gate-bias resistors against 0.29 pF) and added a
low-pass across the TIA outputs (XCLP) so that the gain falls between fout
and fin. The loop then locks at fin/2 within a few ns.
