* coupling: current from one core's output into the other core's TIA input
.subckt coupling vss out_p out_n cpl_p cpl_n

* H, from the TIA input current to out, lags by 92 to 136 degrees at fout
* over the corners (runs/coupling.md), so the coupling is mostly a resistor.
* The small MIM blocks DC (out near 0.5 V, the TIA input near 1.2 V) and
* lets y lead by about 20 degrees, which brings j k nearer the real axis at
* ss_cold and lifts the coupling's high-pass corner above the round trip's
* low-frequency peak. Its bottom plate is on the out side, where the
* follower drives it.
XCP out_p mid_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN out_n mid_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 1.3 kohm, |k| about 0.2 at fout
XRP mid_p cpl_p vss sky130_fd_pr__res_high_po w=0.35 l=1.0
XRN mid_n cpl_n vss sky130_fd_pr__res_high_po w=0.35 l=1.0

* MIM bottom plates and wires
CWOP out_p vss 8f
CWON out_n vss 8f
CWMP mid_p vss 2f
CWMN mid_n vss 2f
CWCP cpl_p vss 5f
CWCN cpl_n vss 5f
.ends coupling
