Routed test logic missed setup at the slow corner
=================================================

The first routed runs of rivdiv_test missed setup at the slow corner
(sky130_fd_sc_hd ss_n40C_1v60, 5% derate). The path was the 16-bit edge
counter in the clk_pre domain, whose increment, saturation and Gray copy must
settle within one 5 ns period. The platform maps adders to half-adder cells,
which makes a ripple carry. Yosys's own adders left the routed design 0.40 ns
short after the flow's repair.

The flow now builds adders as Kogge-Stone trees (SYNTH_WRAPPED_ADDERS in
flow/config.mk), which it offers only with OPENROAD_HIERARCHICAL set. The
routed design then meets setup with 0.153 ns to spare at the slow corner and
hold with 0.115 ns at the fast one (CI run of 2cb0d48). The margin is thin.
