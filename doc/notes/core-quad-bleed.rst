Quad bleed starved the quad at the loop's full swing
====================================================

To raise the TIA's loop gain at balance we fed part of the gm pair's current
in at the quad sources from PMOS sources, so the quad carries less current
and its drains load the TIA input less. With two thirds of the current bled
(quad at 0.5 mA a side) and again with half, ss_hot at 5.06 GHz and 90 mV did
not divide at code 0: the output reached 480 to 590 mV within 2 ns but
carried a tone near 0.58 GHz beside the divided one, and divides.py saw 3 to
11% period error. With no input the output stayed quiet, so the loop only
ran away once the quad switched.

In steady state the loop drives the gm pair hard, so each side's current
swings between almost zero and the whole tail. Once a side's current drops
below the bleed current, the quad on that side is cut off and its source
node is pulled up by the bleed source, and the divided solution loses its
stability. With one third bled (quad at 1 mA a side, bleed 0.5 mA) the same
run divided with 256 mV at code 0 on the schematic. These were runs of the
divide deck at ss_hot with the code set by hand, on the schematic.

Once the core was drawn and the trim base raised, the extracted loop at
ss_hot showed the same state at full drive with a third bled: 4.5 to 5.2 GHz
at 200 mV and 4.6 to 5.4 GHz at 300 mV settled at 650 to 860 mV with 1 to 7%
period error, while 90 and 120 mV divided (runs/lock_map_ss_hot_third_bleed.csv,
extracted). With a sixth bled, 200 mV divided but the 90 mV trim drive at 5.06 GHz
was lost at code 0. A fifth bled (quad at 1.2 mA a side, bleed 0.3 mA) divides both 4.88 GHz
at 200 mV and 4.70 GHz at 300 mV there on the extracted core, with 0.01 to
0.03% period error left, and the lock maps judge the rest.
