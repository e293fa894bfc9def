* CML to CMOS converter with enable, output held low when test_en is low
.subckt cml2cmos vdd vss in_p in_n ib_c2c test_en pre_clk

* bias
Xmdiode ib_c2c ib_c2c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 50 uA, same unit as the prescaler
Xmtail tail ib_c2c vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 100 uA, two units
Cwbias ib_c2c vss 5f
Cwtail tail vss 2f

* input pair
Xminp drain_n in_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ standard Vt lowers the tail, leaving drain room under the lvt loads at 1.71 V
Xminn drain_p in_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xminp
Xmloadn drain_n drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt diode, low drop
Xmloadp drain_p drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xmloadn
Cwdrain_n drain_n vss 2f
Cwdrain_p drain_p vss 2f

* single-ended output, push-pull
Xmpush x drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy of Xmloadp
Xmcopy mirror drain_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy of Xmloadn
Xmmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um at 50 uA, little load on x
Xmpull x mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to Xmmirror
Cwmirror mirror vss 2f
Cwx x vss 3f

* enable
Xmenp enable_n test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, drives one gate
Xmenn enable_n test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of Xmenp
Xmclamp x enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds x low so no gate below floats
Cwenable_n enable_n vss 2f

* output logic
Xmap xa x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ threshold near mid-supply
Xman xa x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of Xmap
Xmnandpa y xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ rise matched to the series fall
Xmnandpb y test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as Xmnandpa
Xmnandna y xa nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ doubled for the series stack
Xmnandnb nand_mid test_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as Xmnandna
Xmoutp pre_clk y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sized for the counter input and wire
Xmoutn pre_clk y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of Xmoutp, near-equal edges
Cwxa xa vss 2f
Cwy y vss 2f
Cwnand_mid nand_mid vss 1f
Cwpre_clk pre_clk vss 3f
.ends cml2cmos
