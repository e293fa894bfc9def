Quadrature detector: restart time spread over the corners
=========================================================

The restart timer is a MIM charged and discharged through two poly
resistors, read by a Schmitt trigger. In the first cut q_on low charged the
timer towards vdd through the short resistor and the restart ended at the
upper threshold. The restart lasted 10.9 ns at tt but 18.2 ns at ss_cold and
8.5 ns at ff_cold, against the 8 to 15 ns wanted.

Two things add up at ss_cold. The poly resistor and the MIM are both at
their high corner and the resistor rises further in the cold, which gives
about 40% more RC than at tt. The thresholds move as well: charging towards
vdd from the lower threshold to the upper one lasts RC ln((vdd - VL) / (vdd
- VH)), which grows quickly when the upper threshold nears a 1.71 V supply.
Narrowing the hysteresis did not help (13.7 ns at ss_cold against 5.8 ns at
ff_cold).

The timer now runs the other way round. q_on high charges it through the
long resistor (the blanking) and q_on low discharges it through the short
one, so the restart lasts RC ln(VH / VL). The upper threshold, which the
NMOS set, stayed within 1.08 to 1.18 V. The lower one, which the PMOS set,
fell from 0.61 V at tt to 0.45 V at ss_cold, so the spread did not shrink:
ss_cold gave 2.3 times the restart of ff_cold, against 2.15 times before.
Taking the PMOS feedback out gave 2.3 times, and a weak PMOS stack 2.1
times. This order was kept because it needs no inverter for iq_en.

With the final sizes the restart is within 8 to 15 ns at tt, ss_hot and
ff_cold but not at ss_cold (runs/iq_detect.md), so this is open. A spread
of 2.3 times cannot be centred in a range of 1.9 times by the resistor
alone. The next thing to try is a timer with both thresholds set by NMOS,
or a timer current mirrored from ib_det.

Note also that a restart which follows a long good reading starts from a
full timer, at vdd rather than at the upper threshold, and lasts about 1.7
times as long. No bench case has one yet.
