* input_buffer: CML buffer from the VCO to the mixer quad
.subckt input_buffer vdd vss in_p in_n ib_buf vgm lo_p lo_n

* input coupling and gate bias
XCIP in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCIN in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF against about 130 fF of gate: under 15% loss, corner near 10 MHz
XRBP vgm gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20
XRBN vgm gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* pair, 1.5 mA a side. The quad's gates put about 0.26 pF on each output,
* so the pole sits near fin and the gain at 5 GHz is mostly gm over that
* load. Wide for its gm at this current.
XM1 lo_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=13.92 pd=112.6 ps=112.6
XM2 lo_p gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=13.92 pd=112.6 ps=112.6

* loads, 0.26 V drop at 1.5 mA
XRLP vdd lo_p vss sky130_fd_pr__res_high_po w=6 l=1.6
XRLN vdd lo_n vss sky130_fd_pr__res_high_po w=6 l=1.6

* tail, 60 x ib_buf
XMREF ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ib_buf vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=34.8 pd=290 ps=290

* wire loads
CWLP lo_p vss 8f
CWLN lo_n vss 8f
CWGP gate_p vss 3f
CWGN gate_n vss 3f
* MIM bottom plates
CBPP in_p vss 40f
CBPN in_n vss 40f
.ends input_buffer
