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

The cause is a restart with no I edges at all, which serves no purpose.

Third attempt, restarts only while I has edges. A latch that takes I as
both clock and data (Xidle_i) reads "I still" when the VCO is off, and it
then steers most of the reading stage's tail to the good side, so the
reading is good, iq_lag is high and q_on stays high. The Q core keeps its
tails on and sits quiet like the I core. While I runs the latch stays low,
its share is dumped and the Q reading decides as before, so a dead or
leading Q is still restarted with the same timing. Holding the I-clocked
flip-flop at "lag" once its clock stopped was tried first and did not hold
(doc/notes/iq-detect-still-clock.rst).

Runs on commit 80fd019 (extracted cores, the other blocks from their
schematics), with the bench's read window now 10 to 70 ns, longer than the
slowest restart period:
``signoff sim signoff/rivdiv.toml iq_quiet --corner tt,ss_cold,ss_hot,ff_cold
--samples 0`` gave 0.0007 to 0.0020 mV pp on both outputs and no restart at
any corner (the first cut read 4.4 to 4.9 mV on outq). The 8 samples at
ff_cold (``--corner ff_cold``, the row's samples) gave 0.0007 to 0.0008 mV
and no restart in seven samples. Sample 4 read 5.47 mV on outq and was
restarted four times, because there Xidle_i's own offset outweighs the
25 mV on i_p: at rest idle_n sat 0.16 V above idle_p, the reading of a
running I. iq_quiet_mismatch is met (5.47 mV against 20 mV), but the
restart with no VCO is not gone in every sample. A larger offset on i_p
(about 50 mV, which shifts the I clock's crossing by about 23 degrees at
300 mV pp) or a larger Xidle_i is the next step, and neither was run.
