Prescaler: first stage did not divide a 300 mV LO
=================================================

Symptom
-------

With the LO coupled straight onto the first latch pair's clock gates
(50 fF MIM, 0.5 mA per latch, 800 ohm loads) the first stage never divided
2.44 GHz at 300 mV peak-to-peak differential. Its outputs moved by about
100 mV at the LO rate, and with a balanced clock it oscillated by itself
near 6 GHz with a small swing.

Cause
-----

The input capacitance target leaves roughly 200 mV peak-to-peak
differential at the gates. A clock pair of that size at 0.5 mA is in strong
inversion and needs about 0.4 V differential to steer the tail fully, so
both latches were always half transparent. The regenerative pairs then had
too little gain to hold a state, the stage behaved as a linear two-stage
ring, and its self-oscillation frequency was far above half the LO, where a
static divider is least sensitive.

A first try with a buffer in front did not help either, because the buffer
drove the clock pair at the latch output common mode (about vdd - 0.2 V).
The clock pair then sat in triode and hardly steered the tail.

Fix
---

* An input buffer (0.5 mA, gain about 2.6 at 2.5 GHz) sits between the MIM
  capacitors and the first flip-flop. Its 1.9 kohm loads at 0.25 mA a side
  put the first clock pair's gates 0.4 to 0.5 V below vdd (about 1.2 V at
  ss, 85 C and 1.5 V at ff, -40 C), low enough to keep that pair in
  saturation.
  Its 8 um input pair keeps the LO load near 15 fF a side.
* The first flip-flop runs at 0.3 mA per latch with a 0.53 V swing and a
  regenerative pair more than twice as wide as the sampling pair. It holds
  a state on a weak clock, and with a balanced clock it now self-oscillates
  at about 1.9 GHz (2.2 GHz at ff, -40 C) rather than 6 GHz, so the LO is
  much closer to its most sensitive range.
