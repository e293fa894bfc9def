Prescaler: first stage free-ran with the LO off
===============================================

Symptom
-------

With no LO the idle bench counted 6 to 9 pre_clk edges in 60 ns at every
corner, and the first flip-flop toggled at about 1.1 GHz. This was with a
31 mV offset between the two bias resistors of the input, which had looked
sufficient in an earlier run that started the first stage from a preset
state.

Cause
-----

With a small clock offset the first stage has two stable behaviours: a held
state and a free-running limit cycle. A start from a preset state finds the
held one, while the bench starts from the balanced operating point and a
4 mV kick, which finds the limit cycle. The offset must be large enough to
remove the limit cycle altogether. Contrary to expectation, the fast cold
corner is the easiest to stop; the typical and the slow hot corners need the
most offset.

The offset cannot simply be raised, because the LO must still swing the
first clock pair well past zero on the other side. The usable range of
offset at the buffer input, with no mismatch, is roughly:

==================================  =================
limit                               offset at tt
==================================  =================
lowest that stops free-running      about 28 mV (tt)
highest that divides 2.53 GHz       about 70 mV (ss, 85 C)
==================================  =================

Fix
---

The input buffer amplifies both the LO and the offset, so the first stage
sees a clock offset of about 150 mV with the LO off, while the 300 mV LO
still swings its clock about 0.15 V past zero. The offset resistor was set
to 1.1 kohm (54 mV at tt, 62 mV at ss with high-resistance poly, 46 mV at
ff), which is near the middle of that range in millivolts. A 16-sample
mismatch run at tt first failed on one sample with 48 mV, which stops
with 54 mV.

Note that the offset is the bias current times a poly resistor, so it follows
the resistor corner and the bias block's current. The margin on each side is
only about 15 mV at the buffer input, roughly two standard deviations of the
input pair's offset, so any change to the buffer, the first stage or the bias
current needs the idle bench and the 2.53 GHz slow hot run repeated with
mismatch.
