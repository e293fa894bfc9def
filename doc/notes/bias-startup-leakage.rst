Bias reference starts through leakage when warm
===============================================

With the start-up injector removed, the reference stays in its zero-current
state at the bench's reading point (2 us after the supply ramp) at all four
corners and for 10 ns, 1 us and 100 us ramps. It does not stay there forever.
Subthreshold and junction leakage charge ``nref`` slowly, and the loop gain of
the core at very low current is above one, so the current creeps up and then
takes off:

========  ======================================================
Corner    Without start-up, after the ramp
========  ======================================================
ss_hot    0.6 nA at 20 us, 3.4 nA at 40 us, started by 50 us
tt        40 pA at 50 us, 0.13 nA at 100 us, started by 200 us
ff_cold   0.1 pA at 200 us
ss_cold   0.02 pA at 200 us
========  ======================================================

The start-up is still needed, because the cold corners do not leave the zero
state within 200 us and the warm ones take far too long. The planted fault
``bias_startup_stuck`` relies on the quiet bench reading the bias within a few
microseconds of the ramp (now at 3 us, see quiet-bias-read-early.rst). A bench
that reads tens of microseconds after the ramp will miss that fault at ss_hot
and tt.
