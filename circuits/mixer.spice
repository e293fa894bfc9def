* mixer: Gilbert quad on a transconductance pair, PMOS-fed outputs
.subckt mixer vdd vss lo_p lo_n gm_p gm_n ib_mix ib_mixp out_p out_n

* transconductance pair, 1.5 mA a side, about 14 mS
XMG1 src_p gm_p tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5
XMG2 src_n gm_n tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5

* switching quad, wide for a low vgs, so the gm pair keeps its vds
XMQ1 out_p lo_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=36.2 ps=36.2
XMQ2 out_n lo_n src_p vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=36.2 ps=36.2
XMQ3 out_n lo_p src_n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=36.2 ps=36.2
XMQ4 out_p lo_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=36.2 ps=36.2

* tail, 60 x ib_mix, wide for a low vdsat under the gm pair
XMREF ib_mix ib_mix vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ib_mix vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=34.8 pd=290 ps=290

* PMOS sources feed each output's whole DC current (30 x ib_mixp), so the
* TIA feedback resistors carry only the mismatch of the two mirrors
XMPREF ib_mixp ib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.5 ad=1.22 as=1.22 pd=9.0 ps=9.0
XMP1 out_p ib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.5 nf=30 ad=18.3 as=18.3 pd=144 ps=144
XMP2 out_n ib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.5 nf=30 ad=18.3 as=18.3 pd=144 ps=144

* wire loads
CWSP src_p vss 5f
CWSN src_n vss 5f
CWOP out_p vss 10f
CWON out_n vss 10f
.ends mixer
