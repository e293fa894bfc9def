* Replica of the quadrature mixer's CML LO buffer input, the divider's load
.subckt lo_load vdd vss in_p in_n

* AC coupling and gate bias
XCP in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCN in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRBP bias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBN bias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=30
XRB1 vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=15
XRB2 bias vss vss sky130_fd_pr__res_high_po w=0.35 l=15

* pair and tail, about 1 mA
XM1 drain_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5
XM2 drain_p gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5
XRLP vdd drain_p vss sky130_fd_pr__res_high_po w=4 l=2
XRLN vdd drain_n vss sky130_fd_pr__res_high_po w=4 l=2
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5

* routing from the divider to the LO buffer
CWP in_p vss 40f
CWN in_n vss 40f
.ends lo_load
