Drawn core lost the trim drive at ss_hot
========================================

The first drawing of the core with the 1 um mixer PMOS sources added 70 to
85 fF to each mixer output, TIA output and quad source (total wiring and
in-device capacitance 939 fF, then 1263 fF after the bleed sources were
added). Much of it sat inside the large PMOS rows. On the extracted core the
loop no longer divided 5.06 GHz at 90 mV at ss_hot at code 0, the
sensitivity at ss_hot read 170 mV against 72 mV on the schematic, and the
core's own bench (core_divide) settled into a slow beat at ss_cold. Removing
any one group of parasitic capacitors in a copy of the extracted netlist did
not bring it back, removing all of them did, so the loss was spread over the
loop's nets.

We took part of it back in the circuit. The mixer's PMOS sources went back
to 0.5 um at the old density, which halves their area, the MIM across the
TIA outputs went from 98 to 72 fF because the drawing now supplies some of
that capacitance, and the trim's base currents rose by two units (TIA
(8 + code)/9, followers (6 + code)/9). The floorplan was also tightened so
that the signal nets run on short straps. The extracted sensitivity was
100.5 mV at ss_hot (CI run of faccbde).

Note that the extracted core still does not divide at 90 mV at ss_hot at
code 0, which the schematic's trim keeps there (runs/trim.csv). That is
listed with the trim (trim-schematic-fidelity.rst).
