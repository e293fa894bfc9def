* tia: shunt-feedback transimpedance stage on the mixer output
.subckt tia vdd vss in_p in_n ib_tia ib_tiap out_p out_n rf_p rf_n

* pair, 1.5 mA a side at code 1
XM1 out_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5
XM2 out_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5

* Loads carry a third of the code-3 current, 0.5 mA a side at every code,
* so 1 kohm doubles the load of a 1 mA design at the same 0.5 V drop.
XRLP vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=2.92
XRLN vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=2.92

* shunt feedback, 1.5 kohm, for a loop gain near 2 at balance. Its output
* ends are ports (rf_p, rf_n) so the stability bench can break the loop.
XRFP rf_p in_n vss sky130_fd_pr__res_high_po w=1.41 l=5.2
XRFN rf_n in_p vss sky130_fd_pr__res_high_po w=1.41 l=5.2

* tail, 60 x ib_tia
XMREF ib_tia ib_tia vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ib_tia vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=34.8 pd=290 ps=290

* The rest of the tail, including its whole trimmed share, is fed from
* the top (30 x ib_tiap), so the output common mode does not move with
* the trim code.
XMPREF ib_tiap ib_tiap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 out_p ib_tiap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=17.4 pd=145 ps=145
XMP2 out_n ib_tiap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=17.4 pd=145 ps=145

* Loop low-pass, 50 fF across the outputs. It cuts the divider loop's gain
* at fin and 3 fout against fout. The drawn core adds about 70 fF a side of
* its own, and the wide quad already takes the 3 fout round trip down at
* ff_cold, so less is needed here than on the first cut.
XCLP out_p out_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends tia
