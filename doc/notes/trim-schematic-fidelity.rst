Trim on a schematic without wire loads
======================================

The trim search first ran on the bare schematic. Once the core was drawn, its
wire-load capacitors came out of circuits/, since LVS refuses ideal
capacitors and the extraction replaces them. The bare schematic is then much
faster than the drawn core, and the two no longer agree near the band edges.

At ff_cold with 90 mV the bare schematic falls into other modes at most codes
(period errors of 50 to 250% at 4.70 GHz for codes 0 to 2 and at 5.06 GHz
for codes 1 to 6), so its search kept code 7. The extracted core divides both
edges at 90 mV at code 0. At code 7 the extracted loop at ff_cold has its
highest bandwidth, and it did not divide 4.70 GHz at 300 mV (the 3 fout round
trip of core-3fout-cancellation.rst). At ss_hot it was the other way round.
The bare schematic divides at 90 mV at code 0, and the extracted core needed
code 4 to divide 5.06 GHz there.

Fix: the search now runs on the rivdiv schematic with the core's extracted
netlist, the same netlist that every row is judged on, so that the core's
wire loads are the drawing's own rather than none. The bare schematic's
search still runs beside it for comparison. After the gate-bias resistor
change of core-lock-ringing.rst, `make trim` gives 0 at tt, ss_cold and
ff_cold and 5 at ss_hot. The bare schematic gives 0 at tt, ss_cold and ss_hot
and finds no code at ff_cold (runs/trim.csv, runs/trim_steps.csv).
