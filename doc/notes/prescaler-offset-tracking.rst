Prescaler: first stage free-ran at ff, 85 C, 1.71 V, low passives
=================================================================

Symptom
-------

With no LO the idle bench counted 5 pre_clk edges, and 44 edges of the first
stage (about 0.73 GHz), at the crossing corner ff_hot_low (ff devices, 85 C,
1.71 V, res and cap low). Every locked corner and every other crossing held
a state, but the held level of the first stage was smallest with low
passives (0.18 V at ss_hot_low against 0.38 V at ss_hot).

Cause
-----

The offset that keeps the first stage still was the bias current times a
2.35 kohm high_po resistor. It falls with the resistor corner, about 15 % at
low res, and the buffer's DC gain falls a little when hot. The offset that
the first stage needs goes the other way. The clock pair's overdrive grows
as the mobility falls with temperature, and the latch swing, set by poly
loads, shrinks at low res, so the held state weakens. The two worst cases
met at ff_hot_low.

We measured the offset at the first clock pair (ck_p - ck_n) that stops the
free-running by stepping the offset resistor's length in the idle bench, on
the schematic, one run for each length:

============================  ====================  ======================
corner                        offset needed (mV)    offset delivered (mV)
============================  ====================  ======================
tt                            79 to 101             151
ss_hot                        88 to 112             167
ff_cold                       below 77              148
ss_hot_low                    97 to 119             119
ff_hot_low                    128 to 131            126
ff_hot_low at 27 C            97 to 100
ff_hot_low, res and cap typ.  113 to 117
ff_hot_low at 1.8 V           126 to 129
============================  ====================  ======================

A longer resistor alone would have met ff_hot_low, but division of a 300 mV
LO at 2.53 GHz on ss_hot stops near 230 mV at the clock pair, and a poly
offset is largest at that corner. The window left would have been about
plus or minus 16 %.

Fix
---

The offset is now the difference in Vgs of one nfet replica (6/0.45 um)
and six in parallel, each side fed 47 uA by its own copy of the pfet
mirror. The replicas share one 3.9 kohm resistor to ground that sets the
common mode, so its drop adds no offset and the buffer tail stays near
0.3 V. The Vgs difference grows with the overdrive, which is what the first
clock pair needs, and it does not follow the poly corner. The long replicas
keep its mismatch at 3.2 mV (30 seeds at ss_hot, operating point only)
against 4.2 mV for the old resistor and mirror.

Figures on the schematic, from ``signoff sim`` with ``--samples 0`` (idle)
and from benches/prescaler.spice with a 300 mV LO (run here with ngspice on
the same headers and netlists):

============  ===============  ================  ================
corner        offset (mV)      at ck_p - ck_n    held level (V)
============  ===============  ================  ================
tt            117              160               0.34
ss_hot        127              180               0.41
ff_cold       102              154               0.32
ss_hot_low    130              169               0.29
ff_hot_low    129              161               0.25
============  ===============  ================  ================

* The idle bench counts no edge at the four locked corners and the six
  crossings, and in the 16 mismatch samples at tt, ss_hot and ff_cold.
* The prescaler divides 2.35 and 2.53 GHz by 16 at all ten corners. On
  ss_hot it still divides 2.53 GHz with a 240 mV LO, and with a 300 mV LO
  every one of 16 mismatch samples (seeds 1 to 16) divides 2.53 GHz.
* At ff_hot_low the first stage still holds with two of the six replicas
  removed (131 mV at the clock pair), so the margin there is about 20 %.
* The extra replica branch costs about 50 uA in test mode.
