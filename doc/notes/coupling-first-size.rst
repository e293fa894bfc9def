Coupling first sized from the plan's H missed Re(j k) at tt
===========================================================

The plan expected H (TIA-input current to out) to lag 45 to 100 degrees at
fout, and the first coupling was a 3 kohm poly resistor (0.35 x 3 um) behind
a 12 x 12 um MIM, for a \|k\| near 0.1. The coupling bench (AC, VCO off,
extracted core) showed H lagging 113 and 120 degrees at the fout of 4.70 and
5.06 GHz at tt, because the follower also drives the coupling networks and
the detector. Re(j k) was then 0.109 and 0.094, under the 0.1 that the start
needs.

The resistor went to 0.35 x 1.0 um (about 1.3 kohm) for a \|k\| near 0.2, and
the MIM to 7 x 7 um, which lets y lead by about 20 degrees and lifts the
coupling's high-pass corner above the round trip's low-frequency peak.
Re(j k) is now 0.14 to 0.21 at every corner, with \|k\| at most 0.23 and a
round trip of at most 0.10 (runs/coupling.md).
