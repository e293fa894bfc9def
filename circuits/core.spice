* core: mixer, TIA and followers, with the loop return to the gm pair
* fb and rf are loop-break ports, joined to out and tia one level up, and
* cpl is the TIA input, where the other core's coupling current comes in
.subckt core vdd vss lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol fb_p fb_n out_p out_n tia_p tia_n rf_p rf_n cpl_p cpl_n

XMIX vdd vss lo_p lo_n gm_p gm_n ib_mix ib_mixp cpl_p cpl_n mixer
XTIA vdd vss cpl_p cpl_n ib_tia ib_tiap tia_p tia_n rf_p rf_n tia
XFOL vdd vss tia_p tia_n ib_fol out_p out_n follower

* loop return, 0.29 pF against about 80 fF of gm gate
XCFP fb_p gm_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCFN fb_n gm_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* gm gate bias. About 0.37 kohm (0.43 kohm at ss 85 C) puts the return's
* high-pass corner near 1.2 GHz. With more gain at low frequency the loop
* settles into a mode at fin plus a slow beat instead of dividing, and the
* lock rings at about 0.5 GHz at high drive, longest with mismatch at ss
* 85 C. 2.85 um wide, as the 1.41 um body is already at its shortest
* length that passes Magic's poly.1a.
XRBP vgm_local gm_p vss sky130_fd_pr__res_high_po w=2.85 l=2.0
XRBN vgm_local gm_n vss sky130_fd_pr__res_high_po w=2.85 l=2.0
* vgm filter, the resistors' common point must be quiet
XRGM vgm vgm_local vss sky130_fd_pr__res_high_po w=0.35 l=10
XCGM vgm_local vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends core
