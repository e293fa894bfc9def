Prescaler: third stage failed at ss, 85 C
=========================================

Symptom
-------

With the third and fourth flip-flops at 0.15 mA per latch, a 0.4 V swing and
equal sampling and regenerative pairs, the third stage stopped toggling at
ss, 1.71 V, 85 C (its output swing fell to 35 mV) while the other corners
divided.

Cause
-----

Each later stage takes its clock straight from the previous stage, at the
latch output common mode. Its clock pair then works as a switch in triode
and needs nearly the full swing of the previous stage. At the slow hot
corner the 0.4 V swing and the weak regenerative pair left too little
margin.

Fix
---

The later stages now swing about 0.55 V and have regenerative pairs about
2.5 times the sampling pair (second stage 0.15 mA, third and fourth 0.1 mA
per latch). Every stage divides with full swing at all four corners.
