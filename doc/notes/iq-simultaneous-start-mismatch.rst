Receive divide bench: a simultaneous start left Q's sign to mismatch
====================================================================

The first divide_iq bench had iq_en high at its operating point, so the VCO
and both loops came up together in the first nanosecond. On the nominal
circuits Q lagged at every corner and frequency, and the eight-phase sign
sweep never gave anything else. In CI's 16-sample mismatch run at tt
(run of 194d2a7, extracted core) 3 samples ended with Q leading and not
dividing inside the 24 ns window, and one lagging sample was 3.09 degrees off
quadrature. With both loops growing at once from the operating point, the
sign is picked by the loops' mismatch, not by the coupling. The slips that
reverse one coupling showed the same thing on the nominal circuits: Q still
lagged (runs/coupling_faults.md).

The radio raises iq_en with the VCO running, so the bench now does that:
iq_en rises at 1 ns, the Q tails come on within about 10 ns, Q grows from the
running I output through the coupling, and both outputs are read over the
last 32 output periods of a 60 ns run. In the 8-sample run of 7dbb2d4 every
sample lagged and divided, the worst 2.96 degrees and 0.41 dB off.

The bench later moved iq_en to 10 ns, when I is locked, and the record to
69 ns.

A start with iq_en already high is left to the detector, which restarts a
leading Q. On commit dbe7e10 (changed detector and steering switches) that
start was run with mismatch: ``signoff sim signoff/rivdiv.toml divide_iq
--corner tt --samples 16 --at iq_start=1 --at fin=4.88e9 --at vin=0.2``,
the same 16 draws as the first run. Every sample ended with both outputs
dividing and Q lagging over the last 32 periods of 69 ns. The phase errors
were 0.23 to 3.07 degrees and the amplitude errors at most 0.45 dB, so one
sample (15) was still 0.07 degrees over the 3 degrees that iq_mismatch_phase
allows after the normal start. The deck does not count restarts, so whether
any sample started leading is not known. This stays on the pending list with
that figure.
