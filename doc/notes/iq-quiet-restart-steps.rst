Receive mode with no input: the detector's restarts step the Q output
=====================================================================

With iq_en high and no VCO, neither output has edges, so the detector reads
"no Q edges" and restarts the Q core every 24 to 52 ns (its restart period
over the corners). Every restart turns the Q tails off and on again, the Q
output's common mode moves by several hundred millivolts, and the loops'
mismatch turns part of that step into a differential one. The quiet rows
judge the differential output, so the restarts themselves fail them.

First cut, restarts turning every Q tail off (CI run of 194d2a7,
iq_quiet_mismatch with 16 samples at ff_cold, extracted core): 8 of 16
samples over the 20 mV allowed, up to 56.1 mV pp on outq and 9.7 mV on out.
The two samples in which the detector did not restart in the window read
0.0007 mV on both. The nominal corners read 4.4 to 4.9 mV on outq.

Second try, a restart turning off only the Q mixer (its tail and its PMOS
sources) and keeping the Q TIA and followers biased, so that the output's
common mode stays (samples 1 to 8 at ff_cold, same bench): 3 of 8 over, up to
62.0 mV, and the nominal corners rose to 7.6 to 9.0 mV, because the mixer's
mismatch current now steps through the TIA's feedback resistors. This was
reverted.

The cause is a restart with no I edges at all, which serves no purpose. The
next step is to let the detector restart the Q core only while I has edges,
for example by taking the dead-Q reading from the flip-flop clocked by I
alone and holding that flip-flop's output at "lag" when its clock is still.
That has not been built, so iq_quiet_mismatch is on the pending list.
