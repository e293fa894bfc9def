Extracted core simulated five times slower
==========================================

Magic extracts every finger of a generated device as its own transistor, so
the extracted core had 433 transistors against 34 on the schematic, and one
divide run took 4.8 times as long. With over a hundred runs of the whole
divider in CI that would have put CI far over its 30 minutes.

tools/merge_fingers.py, run by make layout, merges fingers that share their
four nets, model and length into one device with w summed, nf the finger
count and the junction areas and perimeters summed per terminal, so a
finger drawn the other way round counts right. Shorted dummies are dropped
and every capacitor is kept. We do not use Magic's own merge, because it
writes copies with m, and copies made with m share one mismatch draw. A
device with w summed draws its mismatch from its whole area, as the
schematic's device does. One divide run now takes about 1.2 times as long
as on the schematic, and signoff checks the merged netlist against the
schematic and against Magic's capacitance.
