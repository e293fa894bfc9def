Q sink mirrors starved through PMOS switches
============================================

The bias block steers the Q core's mirror currents between the Q core and a
dump, so that the I loop's bias lines see no step when iq_en or the detector
switches the Q core. The first cut steered the two NMOS sink mirrors (the Q
mixer's and TIA's PMOS feeds, ib_mixpq and ib_tiapq) with PMOS switches, the
mirror image of the NMOS switches on the source mirrors.

The sink pulls its current out of the core's PMOS reference diode, which sits
at vdd less a PMOS Vgs, about 0.83 V at ss_cold. A PMOS switch there has only
that much gate drive, so at ss_cold the sink's cascode drain fell to 0.12 V and
the mirror ran out of headroom. The Q mixer's PMOS sources then carried less
than the I mixer's, the Q TIA input sat at 0.996 V against 1.152 V, and the Q
output came out 0.28 dB below I with 0.33 degrees of phase error at 4.88 GHz
(divide_iq at ss_cold, extracted core, with the operating points of both
sides printed from the same deck).

The sink-side switches are now NMOS with their gates at vdd, as on the source
side. At ss_cold every Q bias line equals its I line to within 0.1 mV, and the
amplitude error is 0.009 dB.
