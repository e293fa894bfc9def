Prescaler: fatal model check on multi-finger devices
====================================================

Symptom
-------

The first prescaler netlists used ``nf=2`` on the latch pairs and ``nf=20``
on the tails. At ff, -40 C ngspice stopped before the transient with
``u0 at current temperature is not positive`` on ``nshort_model.16`` of a
6 um, two-finger ``sky130_fd_pr__nfet_01v8``.

Cause
-----

ngspice picks the BSIM4 bin from the total width, while the model evaluates
its width terms with the finger width. A 6 um device in two fingers lands in
the 5 to 7 um bin and is then evaluated at 3 um, outside that bin, where the
extrapolated mobility goes negative at the cold corner. A scan of two- and
four-finger devices at ff, -40 C and ss, 85 C hit the same fatal check on
many other width and finger combinations of all four MOSFET flavours.

Fix
---

Every MOSFET in the prescaler and the converter is a single-finger instance
(``nf=1``) with its full width. Layout may fold the devices; the netlist
``ad``, ``as``, ``pd`` and ``ps`` are those of an unfolded device, which
overstates the junction capacitance a little. Mirror devices that must track
each other (the 8 um bias diode and the tails) are kept in the same width bin.
