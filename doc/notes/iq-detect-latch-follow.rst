Quadrature detector: flip-flops kept their first state at 300 mV pp
===================================================================

The first cut of iq_detect used the prescaler's latch scaled to 100 uA, with
a 2 um clock pair, a 4 um regenerative pair and 0.55 V of swing. At tt and
2.44 GHz it read a lagging Q correctly when Q lagged from the start, but
with Q leading until 50 ns and lagging after, and with Q lagging by 110
degrees, both flip-flops kept the state they had taken at iq_en. At 900 mV
pp every case was read correctly.

At 300 mV pp the clock reaches the gates with about 115 mV of differential
amplitude, and a 2 um pair at 50 uA a side does not steer its tail fully on
that. The regenerative pair kept a share of the current in the transparent
phase, and with gm times the load well above 1 it held the old state
instead of following the data. A first fix at 50 uA with a 4 um clock pair
and an 11 kohm load steered the clock, but the output's time constant
(about 160 ps) was close to the 205 ps half period, so the master still
did not cross over.

Each latch now runs at 50 uA into 6 kohm (0.3 V of swing, which still
steers the next pairs fully) with a 4 um clock pair and a 1 um regenerative
pair, whose gain into the load is about 1.5, so it holds in the hold phase
and gives way in the transparent one. The coupling MIMs went from 50 to
100 fF and the q_p offset from 40 to 25 mV, so more of the small swing
reaches the gates and less of it goes to the offset. All six cases are then
read correctly at 300 mV pp (runs/iq_detect.md).

Note that the bench's first Q sources also failed silently. A ``.func`` for
the phase used ``pi``, which ngspice does not know in a parameter
expression, so case 5 never switched. The sources are now written out with
a ``degree`` parameter.
