Receive mismatch phase read before it had settled
==================================================

The CI run of 8d33495 missed iq_mismatch_phase: samples 2 and 8 of the
8-sample run at tt read 3.04 and 3.01 degrees off quadrature against 3. In
the run of 7dbb2d4 the worst had been 2.96 degrees. Between the two the
detector, the steering switches and the bench had changed, and divide_iq
raised iq_en at 10 ns and read the last 32 output periods of 69 ns.

Read period by period, the phase of Q was still moving at the end of the
record. A fit of a constant plus one exponential to each sample's phase from
40 ns on gives a time constant of 8.6 to 10.4 ns and steady errors of 0.39
to 2.57 degrees, against 0.24 to 2.80 at 65 ns. The window averages over
the last 13 ns, so it read about 0.45 degrees of settling residue on top of
the steady error. Mismatch sets the steady error, the coupling's pull sets
how fast Q gets there.

The record now runs to 80 ns, 70 ns after iq_en rises, and the same samples
read 0.34 to 2.66 degrees (``signoff sim signoff/rivdiv.toml divide_iq
--corner tt``). The margin stays thin: the largest steady error of the
eight draws is 2.57 degrees, and a 16-sample run may well find one over 3.
A stronger coupling would both shorten the settling and shrink the error,
since |k| and the round trip are at 0.23 and 0.10 against 0.35 and 0.25.
That has not been tried.
