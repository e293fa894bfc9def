Quadrature detector: the still-I latch is bistable at rest
==========================================================

With the quad and the input buffer widened (loop-hot-low-drive.rst),
iq_quiet_mismatch (receive mode, no VCO, 8 samples at ff_cold) read 22.8 and
38.6 mV on outq in samples 1 and 4, against 20 mV. In both, the detector
restarted the Q core 3 and 4 times with no VCO, and each restart stepped
outq between the Q core's DC offset with its tails on (about 33 mV in
sample 4) and about 0 with them off.

Runs
----

``signoff sim signoff/rivdiv.toml iq_quiet --corner ff_cold --samples 8``
with ``--seed`` 1, 2 and 3, on a scratch copy of benches/iq_quiet.spice that
also writes the detector's latch outputs, on the circuits before the change
(commit d0733b0) and after it (commit b5cc2fd):

====== ========================== ==========================
Seed   before: samples restarted  after: samples restarted
====== ========================== ==========================
1      sample 4 (5.4 mV)          samples 1 and 4 (22.8, 38.6 mV)
2      none                       none
3      sample 5 (6.2 mV)          sample 5 (81.9 mV)
====== ========================== ==========================

Restarts happen in the same samples, give or take one, since the detector's
own devices did not change. What changed is the Q core's offset in those
samples, because the core's devices draw new mismatch at their new sizes.
Before, the two restarting samples happened to have Q offsets near zero.
In seed 3, sample 5, outq also starts 161 mV off at the operating point and
is still 81 mV off at 10 ns, where the read window opens.

Cause
-----

Xidle_i takes I as its clock and its data. With I still, its clock rests
25 mV towards hold, and both halves carry about half the tail. A CML latch
with 25 uA in its regenerative pair and a 7 kohm load has a loop gain of
about I R / (n Vt), near 5 whatever the pair's width, so it keeps either
state, and the state at rest is the one the operating point lands in. In
the failing samples that is the "running" state, the detector then judges
the still Q as dead, and it restarts the Q core every 20 to 50 ns.

Trials, each on the 8 samples of seed 1 at ff_cold:

- 50 mV instead of 25 mV on i_p and q_p (sample 4 still restarted);
- a 0.5 um regenerative pair, or a 4.9 kohm load, in Xidle_i (sample 1 was
  then read as still, sample 4 not);
- a 4, 6 or 8 um data pair, with and without the 50 mV (sample 4 still
  restarted);
- a track clock device 8 or 4 times the hold one, which makes the latch an
  amplifier of its data at rest. Its rest reading then fell to between
  -0.10 and +0.19 V, too little to steer the reading stage, and with the
  8:1 pair alone 5 of the 9 runs (the nominal one among them) restarted.
- a sense that holds no state: Xidle_i's regenerative pair replaced by a
  device that dumps the tail to vdd while I is high, so that its output
  follows the offset on i_p at rest. With 7 kohm loads no sample restarted
  with no VCO, but the rest reading was only 0.003 to 0.04 V, and with a
  track device 4 times the dump the still-I share also won while I ran, so a
  leading or missing Q was no longer restarted at any locked corner (the
  detector's bench, cases 2 and 3). With 14 kohm loads the rest reading rose
  to 0.07 V at most, and the case with neither I nor Q restarted at tt,
  ss_cold and ss_hot.

A still-I sense that holds no state needs its running reading held, for
example by a rectifier and a filter ahead of the reading stage, rather than
read cycle by cycle. It was not built, and iq_quiet_mismatch is listed in
signoff/pending.
