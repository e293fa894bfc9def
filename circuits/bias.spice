* Bias block: constant-gm reference and its mirrored outputs

.subckt bias vdd vss trim0 trim1 trim2 test_en iq_en q_on ib_buf ib_mix ib_mixp ib_tia ib_tiap ib_fol ib_pre ib_c2c vgm
+ ib_bufq ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq ib_det

* Reference core
* Every PMOS mirror device is built from one unit finger (LVT, 4/2 main, 4/1 cascode) carrying 50 uA/9 at tt.
Xcore_p1 core_left pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, LVT for headroom at 1.71 V
Xcore_p1c nref pcasc core_left vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ wider W/L than main so the main keeps its Vsd
Xcore_p2 core_right pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matched to core_p1
Xcore_p2c pgate pcasc core_right vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matched to core_p1c
Xcore_rc pgate pcasc vss sky130_fd_pr__res_high_po w=1.41 l=30 $ about 7 kohm, about 0.35 V cascode step at 50 uA

Xcore_n1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ near weak inversion, flattens the current over corners
Xcore_n2 core_sense nref degen vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=64 ad=18.56 as=19.14 pd=146.6 ps=151.1 $ K = 8 fingers of core_n1
Xcore_n2c pcasc nref core_sense vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide LVT so core_n2 keeps about 0.1 V
Xcore_r degen vss vss sky130_fd_pr__res_high_po w=1.41 l=9.9 $ sets 50 uA at tt

* Start-up
* The sense inverter is driven by nref, so its pull-up is almost off once the core runs.
Xstart_up kick nref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, sub-uA after start-up
Xstart_down kick nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers start_up well below the nref operating point
Xstart_inject pcasc kick nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gates down into the nref diode

* Control inverters
Xinv_test_p test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic size
Xinv_test_n test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xinv_trim0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic size
Xinv_trim0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xinv_trim1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic size
Xinv_trim1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xinv_trim2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic size
Xinv_trim2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* Gated PMOS gate lines
* A disabled line is held at vdd, so its mirror legs carry only leakage.
Xgate_trim0_n pgate trim0 pgate_trim0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xgate_trim0_p pgate trim0_b pgate_trim0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xgate_trim0_off pgate_trim0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xgate_trim1_n pgate trim1 pgate_trim1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xgate_trim1_p pgate trim1_b pgate_trim1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xgate_trim1_off pgate_trim1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xgate_trim2_n pgate trim2 pgate_trim2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xgate_trim2_p pgate trim2_b pgate_trim2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xgate_trim2_off pgate_trim2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* Fixed source outputs
Xbuf_p buf_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xbuf_pc ib_buf pcasc buf_mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xmix_p mix_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xmix_pc ib_mix pcasc mix_mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units

* Trimmed source outputs, 8 + code units for the TIA, 6 + code for the followers
Xtia_base tia_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 units, so the extracted core keeps its gain at ss 85 C with code 0
Xtia_bit0 tia_mid pgate_trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
Xtia_bit1 tia_mid pgate_trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units
Xtia_bit2 tia_mid pgate_trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 units
Xtia_pc ib_tia pcasc tia_mid vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=15 ad=9.28 as=9.28 pd=68.6 ps=68.6 $ 15 units, the largest code
Xfol_base fol_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 6 units
Xfol_bit0 fol_mid pgate_trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
Xfol_bit1 fol_mid pgate_trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units
Xfol_bit2 fol_mid pgate_trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 units
Xfol_pc ib_fol pcasc fol_mid vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 $ 13 units, the largest code

* Test-mode source outputs
* test_en steers these mirrors' current between the test path and a dump
* diode instead of gating their gate line, so pgate and pcasc see no step
* when the test path turns on. The dump costs 0.1 mA in normal mode.
Xpre_p pre_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xpre_pc pre_out pcasc pre_mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xpre_on pre_out test_en ib_pre vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt and wide, so the cascode keeps its Vsd with the reference current 55% high at ss, 85 C and low poly
Xpre_off pre_out test_en_b dump vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xc2c_p c2c_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xc2c_pc c2c_out pcasc c2c_mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xc2c_on c2c_out test_en ib_c2c vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xc2c_off c2c_out test_en_b dump vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two 8/0.5 diode units at 100 uA, so the cascode drains stay at their test-mode level

* Receive-mode controls
* The Q core runs only while iq_en and the detector's q_on are both high.
Xinv_iq_p iq_en_b iq_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic size
Xinv_iq_n iq_en_b iq_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xrun_pa q_run_b iq_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of iq_en and q_on
Xrun_pb q_run_b q_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Xrun_pa
Xrun_na q_run_b iq_en run_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series stack
Xrun_nb run_mid q_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Xrun_na
Xinv_run_p q_run q_run_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the Q steering gates
Xinv_run_n q_run q_run_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of Xinv_run_p

* Receive-mode source outputs
* As for the test path, iq_en and q_run steer these mirrors' current between
* the Q side and a dump, so pgate and pcasc see no step when the mode
* changes or the detector restarts the Q core.
Xbufq_p bufq_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xbufq_pc bufq_out pcasc bufq_mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xbufq_on bufq_out iq_en ib_bufq vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xbufq_off bufq_out iq_en_b dump_q vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xdet_p det_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xdet_pc det_out pcasc det_mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xdet_on det_out iq_en ib_det vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xdet_off det_out iq_en_b dump_q vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xmixq_p mixq_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xmixq_pc mixq_out pcasc mixq_mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xmixq_on mixq_out q_run ib_mixq vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xmixq_off mixq_out q_run_b dump_q vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to Xpre_on
Xtiaq_base tiaq_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ copy of Xtia_base
Xtiaq_bit0 tiaq_mid pgate_trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
Xtiaq_bit1 tiaq_mid pgate_trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units
Xtiaq_bit2 tiaq_mid pgate_trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 units
Xtiaq_pc tiaq_out pcasc tiaq_mid vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=15 ad=9.28 as=9.28 pd=68.6 ps=68.6 $ 15 units
Xtiaq_on tiaq_out q_run ib_tiaq vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ up to 83 uA at code 7 and tt, the widest since it carries the most
Xtiaq_off tiaq_out q_run_b dump_q vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to Xtiaq_on
Xfolq_base folq_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ copy of Xfol_base
Xfolq_bit0 folq_mid pgate_trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
Xfolq_bit1 folq_mid pgate_trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units
Xfolq_bit2 folq_mid pgate_trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 units
Xfolq_pc folq_out pcasc folq_mid vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 $ 13 units
Xfolq_on folq_out q_run ib_folq vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ up to 72 uA at code 7 and tt
Xfolq_off folq_out q_run_b dump_q vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to Xfolq_on
Xdump_q dump_q dump_q vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4/0.5 per 50 uA at every code, as the core's reference diodes

* Q lines held off
* The Q core's reference diodes would take tens of ns to let go of their
* gate charge, and a restart must cut the Q loop's gain within a few ns.
Xhold_bufq ib_bufq iq_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xhold_det ib_det iq_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xhold_mixq ib_mixq q_run_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges about 1 pF of tail gates
Xhold_tiaq ib_tiaq q_run_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Xhold_mixq
Xhold_folq ib_folq q_run_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Xhold_mixq
Xhold_mixpq ib_mixpq q_run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS source gates to vdd
Xhold_tiapq ib_tiapq q_run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as Xhold_mixpq

* Sink reference
* The drop across sink_r sets the Vds of the sink mirrors below their cascodes.
Xsink_p sink_feed pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xsink_pc ncasc pcasc sink_feed vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xsink_r ncasc ngate vss sky130_fd_pr__res_high_po w=1.41 l=16.3 $ about 4 kohm, about 0.2 V at 50 uA
Xsink_nc ngate ncasc sink_mid vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units of 4/1
Xsink_n sink_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 9 units of 2/2

* Gated NMOS gate lines
* A disabled line is held at vss.
Xngate_trim0_n ngate trim0 ngate_trim0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xngate_trim0_p ngate trim0_b ngate_trim0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xngate_trim0_off ngate_trim0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xngate_trim1_n ngate trim1 ngate_trim1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xngate_trim1_p ngate trim1_b ngate_trim1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xngate_trim1_off ngate_trim1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
Xngate_trim2_n ngate trim2 ngate_trim2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xngate_trim2_p ngate trim2_b ngate_trim2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Xngate_trim2_off ngate_trim2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* Sink outputs
Xmixp_n mixp_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 9 units, 50 uA
Xmixp_nc ib_mixp ncasc mixp_mid vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xtiap_base tiap_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.45 as=1.74 pd=11.45 ps=13.74 $ 5 units, the TIA load share fed from the top at code 0
Xtiap_bit0 tiap_mid ngate_trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit
Xtiap_bit1 tiap_mid ngate_trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
Xtiap_bit2 tiap_mid ngate_trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
Xtiap_nc ib_tiap ncasc tiap_mid vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=7.54 pd=51.5 ps=56.6 $ 12 units, the largest code

* Receive-mode sink outputs, steered by q_run between the Q core and a PMOS dump
Xmixpq_n mixpq_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 9 units, 50 uA
Xmixpq_nc mixpq_out ncasc mixpq_mid vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xmixpq_on ib_mixpq q_run mixpq_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS, since the PMOS diode sits near 0.83 V at ss_cold, too low for a PMOS switch
Xmixpq_off dump_qp q_run_b mixpq_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xmixpq_on
Xtiapq_base tiapq_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.45 as=1.74 pd=11.45 ps=13.74 $ copy of Xtiap_base
Xtiapq_bit0 tiapq_mid ngate_trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit
Xtiapq_bit1 tiapq_mid ngate_trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
Xtiapq_bit2 tiapq_mid ngate_trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
Xtiapq_nc tiapq_out ncasc tiapq_mid vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=7.54 pd=51.5 ps=56.6 $ 12 units
Xtiapq_on ib_tiapq q_run tiapq_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xmixpq_on
Xtiapq_off dump_qp q_run_b tiapq_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xmixpq_on
Xdump_qp dump_qp dump_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.6 l=0.5 nf=2 ad=3.65 as=3.65 pd=26.4 ps=26.4 $ two 6.3/0.5 units, the density of the core's PMOS reference diodes

* Gm-gate replica
Xvgm_p vgm_feed pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units, 50 uA
Xvgm_pc vgm pcasc vgm_feed vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 9 units
Xvgm_n vgm vgm vgm_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/30 of a 60 um pair side at 1/30 of 1.5 mA
Xvgm_r vgm_tail vss vss sky130_fd_pr__res_high_po w=1.41 l=26 $ about 6 kohm, the 0.3 V tail headroom at 50 uA

* Wire loads
Cwire_pgate pgate vss 40f
Cwire_pcasc pcasc vss 40f
Cwire_ngate ngate vss 20f
Cwire_ncasc ncasc vss 20f
Cwire_pgate_trim0 pgate_trim0 vss 10f
Cwire_pgate_trim1 pgate_trim1 vss 10f
Cwire_pgate_trim2 pgate_trim2 vss 10f
Cwire_ngate_trim0 ngate_trim0 vss 5f
Cwire_ngate_trim1 ngate_trim1 vss 5f
Cwire_ngate_trim2 ngate_trim2 vss 5f
Cwire_nref nref vss 5f
Cwire_degen degen vss 3f
Cwire_core_sense core_sense vss 3f
Cwire_core_left core_left vss 3f
Cwire_core_right core_right vss 3f
Cwire_kick kick vss 2f
Cwire_test_en_b test_en_b vss 3f
Cwire_trim0_b trim0_b vss 3f
Cwire_trim1_b trim1_b vss 3f
Cwire_trim2_b trim2_b vss 3f
Cwire_sink_feed sink_feed vss 3f
Cwire_sink_mid sink_mid vss 3f
Cwire_vgm_feed vgm_feed vss 3f
Cwire_vgm_tail vgm_tail vss 3f
Cwire_vgm vgm vss 10f
Cwire_buf_mid buf_mid vss 3f
Cwire_mix_mid mix_mid vss 3f
Cwire_tia_mid tia_mid vss 3f
Cwire_fol_mid fol_mid vss 3f
Cwire_pre_mid pre_mid vss 3f
Cwire_c2c_mid c2c_mid vss 3f
Cwire_pre_out pre_out vss 3f
Cwire_c2c_out c2c_out vss 3f
Cwire_dump dump vss 3f
Cwire_mixp_mid mixp_mid vss 3f
Cwire_tiap_mid tiap_mid vss 3f
Cwire_ib_buf ib_buf vss 10f
Cwire_ib_mix ib_mix vss 10f
Cwire_ib_mixp ib_mixp vss 10f
Cwire_ib_tia ib_tia vss 10f
Cwire_ib_tiap ib_tiap vss 10f
Cwire_ib_fol ib_fol vss 10f
Cwire_ib_pre ib_pre vss 10f
Cwire_ib_c2c ib_c2c vss 10f
Cwire_iq_en_b iq_en_b vss 3f
Cwire_q_run_b q_run_b vss 3f
Cwire_q_run q_run vss 10f
Cwire_run_mid run_mid vss 1f
Cwire_bufq_mid bufq_mid vss 3f
Cwire_det_mid det_mid vss 3f
Cwire_mixq_mid mixq_mid vss 3f
Cwire_tiaq_mid tiaq_mid vss 3f
Cwire_folq_mid folq_mid vss 3f
Cwire_mixpq_mid mixpq_mid vss 3f
Cwire_tiapq_mid tiapq_mid vss 3f
Cwire_bufq_out bufq_out vss 3f
Cwire_det_out det_out vss 3f
Cwire_mixq_out mixq_out vss 3f
Cwire_tiaq_out tiaq_out vss 3f
Cwire_folq_out folq_out vss 3f
Cwire_mixpq_out mixpq_out vss 3f
Cwire_tiapq_out tiapq_out vss 3f
Cwire_dump_q dump_q vss 3f
Cwire_dump_qp dump_qp vss 3f
Cwire_ib_bufq ib_bufq vss 15f
Cwire_ib_det ib_det vss 15f
Cwire_ib_mixq ib_mixq vss 15f
Cwire_ib_mixpq ib_mixpq vss 15f
Cwire_ib_tiaq ib_tiaq vss 15f
Cwire_ib_tiapq ib_tiapq vss 15f
Cwire_ib_folq ib_folq vss 15f

.ends bias
