Trim on a schematic without wire loads
======================================

The trim search runs on the schematic, and once the core was drawn its
wire-load capacitors came out of circuits/, since the extraction replaces
them. The schematic is then much faster than the drawn core, and the two no
longer agree near the band edges.

At ff_cold with 90 mV the schematic falls into other modes at most codes
(period errors of 50 to 250% at 4.70 GHz for codes 0 to 2 and at 5.06 GHz
for codes 1 to 6), so the search keeps code 7. The extracted core divides
4.70 GHz at 90 mV at code 0. At code 7 the extracted loop at ff_cold has its
highest bandwidth, and it does not divide 4.70 GHz at 300 mV (the 3 fout
round trip of core-3fout-cancellation.rst), while codes 0 and 5 do. At
ss_hot it is the other way round: the schematic divides at 90 mV at code 0,
and the extracted core does not (runs/trim.csv).

No fix is made yet. Trimming on the extracted core, or putting the
extraction's net capacitances back into the schematic runs as estimated
wire loads, would both bring the search and the product together. Both
cases are on the pending list (trim_schematic_fidelity and the ff_cold
point of divides_overdrive).
