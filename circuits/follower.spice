* follower: source followers from the TIA to the LO output
.subckt follower vdd vss in_p in_n ib_fol out_p out_n

* wide for a low vgs, the output sits near 0.45 V at ss_hot
XM1 vdd in_p out_p vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=94.6 ps=94.6
XM2 vdd in_n out_n vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=94.6 ps=94.6

* sinks, 30 x ib_fol each, at a low density so they keep their vds at the
* bottom of the swing
XMREF ib_fol ib_fol vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 out_p ib_fol vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=17.4 pd=145 ps=145
XMS2 out_n ib_fol vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=17.4 pd=145 ps=145
.ends follower
