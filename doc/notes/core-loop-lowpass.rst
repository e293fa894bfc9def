Loop low-pass between ss_hot and ff_cold
=============================================================

With 160 fF across the TIA outputs (XCLP, 9 x 9 um) the trim search found no
code that divides at 5.06 GHz with 90 mV at ss_hot. Even at code 7 the output
was still growing through the measuring window (237 mV in the window, divides
0). The TIA's trimmed PMOS sources had added their own drain capacitance to
the same nodes, so the loop's low-pass had moved down to about fout.

At 40 fF (4 x 4 um) ss_hot divided easily, but ff_cold at code 7 fell back into
the beat mode at 4.70 and 4.40 GHz with 200 mV, and at code 0 it did not start
at 4.70 GHz with 90 mV.

At 72 fF (6 x 6 um) both corners work: ss_hot at code 7 divides 5.06 GHz with
90 mV (1.0 V peak-to-peak), and ff_cold divides 4.70 GHz with 200 mV at codes
0, 3 and 7 and both edges with 90 mV at code 0. These were runs of the divide
deck with the code and drive set by hand, on the schematic with the bias block.

At 72 fF the first whole run in CI then found that ff_cold at code 0 did not
start at 4.88 GHz with 200 mV, while it divided at 90 mV and at 4.70 and
5.06 GHz. The output decayed to 0.1 mV. A seed of 1 ns of pseudo-random
current in place of the single kick changed nothing, so the divided mode
really had no gain there. A fully switched quad makes a strong 3 fout
product, and at this one frequency its return through the loop cancelled the
direct path at fout (the failing case of the second review's S1). At 98 fF
(7 x 7 um) ff_cold divides at 4.88 GHz with 200 mV at codes 0 and 3, and
ss_hot needs a higher code, which the trim search gives it: at code 7 it
divides both edges with 90 mV. At 112 fF (8 x 8 um) ss_hot still trims, but
ff_cold at code 3 fails again.
