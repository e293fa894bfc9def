Quadrature detector: a latch with a still clock reads its data's DC level
=========================================================================

To stop the restarts with no VCO (doc/notes/iq-quiet-restart-steps.rst) we
first tried to make the I-clocked flip-flop hold "Q lags" once its clock
stopped. An NMOS pulled Xsample_q's master output to "Q lags" while blank was
high, returning through on_mid so that it drew nothing with iq_en low. On the
detector's bench at tt with neither I nor Q (case 7) the Q core was still
restarted three times in 120 ns. The master went back to "Q leads" within
about 2 ns of the release (mq_p from 1.13 to 1.74 V). The same happened with
a 2 um regenerative pair in both latches, and with a 3 um pair in the slave
and a 54 mV rest offset on the I clock.

The cause is that a still clock leaves both halves of each latch partly on.
A 25 mV clock offset splits the tail only about 55:45 in these moderately
inverted pairs, the 1 um regenerative pair (gain into the load about 1.5)
cannot hold against the sampling pair, and the latch settles to the sign of
its data's DC level. With the regenerative pair made strong enough to hold
at rest, the master no longer let go of its state with I running and a dead
Q, which is the weak-clock failure of the first cut
(doc/notes/iq-detect-latch-follow.rst). So a still I read the same as a
running I with a dead Q, because both read the q_p offset.

Two analog gates were then tried on the bench at tt and 300 mV pp. Two pairs
on the I gates with 4:1 widths, as a full-wave rectifier into the reading
loads, moved their narrow devices' share from 13% at rest to 20% with I
running, too little against the mismatch of such small devices. An
amplifier of I - Q ahead of a rectifier (four 1 um gates, 50 uA, 12 kohm
loads) gave 0.27 V pp out of about 0.26 V pp at its gates at 2.44 GHz,
because its load pole sits near 1.2 GHz.

The fix uses the same property. A latch that takes I as both clock and data
(Xidle_i) is open only while its data is low, so a running I can only drive
it low, and it stays low through the high half. With I still it reads the
25 mV offset now also on i_p and goes high. Xidle_i steers most of the
reading tail, to the good side at rest and to a dump while I runs. The two
flip-flops became four latches, so the detector keeps its 60 transistors.
Every input pin now carries two latch clock inputs and two latch data
inputs, one data input more than before, on I and Q alike.

The first version of this, with 6 kohm loads on every latch, read a dead Q
with I running as good at ss_hot_low and ff_hot_low (case 3, no restart).
Xidle_i swung only about 0.09 V there and held low only on average. With
7 kohm (0.36 V of swing) on Xidle_i and its copy, and Xidle_i's dump device
twice as wide as its good-side device, case 3 restarts at both. The same
7 kohm on Xsample_q read a Q lagging by 110 degrees as bad at ss_hot, so
the sign latch and its copy keep 6 kohm.
