* mixer: Gilbert quad on a transconductance pair, PMOS-fed outputs
.subckt mixer vdd vss lo_p lo_n gm_p gm_n ib_mix ib_mixp out_p out_n

* transconductance pair, 1.5 mA a side, about 14 mS
XMG1 src_p gm_p tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5
XMG2 src_n gm_n tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5

* switching quad, wide for a low vgs, so the gm pair keeps its vds, and for a
* low overdrive. The constant-gm bias raises its current at 85 C and low
* poly, where a 120 mV input only half switched a quad of half this width.
* At 0.15 um its drains loaded the TIA input enough to take the TIA's return
* ratio under 1 at ff, 85 C, 1.71 V.
XMQ1 out_p lo_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.18 nf=12 ad=10.44 as=10.44 pd=86.76 ps=86.76
XMQ2 out_n lo_n src_p vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.18 nf=12 ad=10.44 as=10.44 pd=86.76 ps=86.76
XMQ3 out_n lo_p src_n vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.18 nf=12 ad=10.44 as=10.44 pd=86.76 ps=86.76
XMQ4 out_p lo_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.18 nf=12 ad=10.44 as=10.44 pd=86.76 ps=86.76

* tail, 60 x ib_mix, wide for a low vdsat under the gm pair
XMREF ib_mix ib_mix vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ib_mix vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=34.8 pd=290 ps=290

* PMOS sources in units of ib_mixp (6.3/0.5 each, for a low vdsat). A fifth
* of the gm pair's current is bled in at the quad sources (6 units a side),
* so the quad carries 1.2 mA a side: its overdrive is lower and it switches
* with a smaller LO, and its drains load the TIA input less at balance. A
* third starved the quad at the loop's full swing on the extracted core at
* ss 85 C, and two thirds on the schematic (core-quad-bleed note). The
* outputs get the quad's whole DC current (24 units a side), so the TIA
* feedback resistors carry only the mismatch of the mirrors.
XMPREF ib_mixp ib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.2 ps=13.2
XMB1 src_p ib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.8 l=0.5 nf=6 ad=5.5 as=5.5 pd=42 ps=42
XMB2 src_n ib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.8 l=0.5 nf=6 ad=5.5 as=5.5 pd=42 ps=42
XMP1 out_p ib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=151.2 l=0.5 nf=24 ad=21.9 as=21.9 pd=166 ps=166
XMP2 out_n ib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=151.2 l=0.5 nf=24 ad=21.9 as=21.9 pd=166 ps=166
.ends mixer
