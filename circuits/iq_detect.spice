* Quadrature sign detector and Q restart one-shot, receive mode
.subckt iq_detect vdd vss i_p i_n q_p q_n ib_det iq_en iq_lag q_on

* bias diode, 50 uA
Xmdiode ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of every tail, as in the prescaler
Cwbias ib_det vss 10f

* input gate level
* The level hangs from vdd like the latch outputs, so the sampling pairs keep
* their drain room at 1.71 V. i_p and q_p sit 25 mV above the n gates, so a
* still output reads "high" in every latch that takes it as data.
Xmsink vb ib_det vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one unit, 50 uA
Xrtop vdd vb_hi vss sky130_fd_pr__res_high_po w=1.41 l=34  $ 8.1 kohm, gates about 0.45 V below vdd
Xroff vb_hi vb vss sky130_fd_pr__res_high_po w=1.41 l=1  $ 0.5 kohm, 25 mV offset on i_p and q_p
Cwvb vb vss 3f
Cwvb_hi vb_hi vss 3f

* input coupling
* Each pin drives one clock and one data gate node through a MIM, because the
* follower outputs (0.40 to 0.70 V) sit far below the 1.3 V that the CML
* gates need. I and Q take the same parts.
Xcip i_p gi_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ about 100 fF against 15 fF of gates, passes about 80%
Xcin i_n gi_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ matched to Xcip
Xcqp q_p gq_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ matched to Xcip
Xcqn q_n gq_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ matched to Xcip
Xrip vb_hi gi_p vss sky130_fd_pr__res_high_po w=0.35 l=28  $ 26 kohm, corner near 50 MHz
Xrin vb gi_n vss sky130_fd_pr__res_high_po w=0.35 l=28  $ matched to Xrip
Xrqp vb_hi gq_p vss sky130_fd_pr__res_high_po w=0.35 l=28  $ matched to Xrip
Xrqn vb gq_n vss sky130_fd_pr__res_high_po w=0.35 l=28  $ matched to Xrip
Cwip i_p vss 2f
Cwin i_n vss 2f
Cwqp q_p vss 2f
Cwqn q_n vss 2f
Cwgip gi_p vss 2f
Cwgin gi_n vss 2f
Cwgqp gq_p vss 2f
Cwgqn gq_n vss 2f

* sampling latches
* Each latch is open while the output on its clock pins is low and holds from
* that output's rising edge. lead_p is high when Q is high at the I edge, so
* a leading Q, or a Q with no swing, reads bad.
* Xidle_i takes I as both clock and data, so it is open only while its data
* is low. With I running it stays low (idle_n high). With I still it reads the
* i_p offset and goes high within a few nanoseconds. We gate the restart with
* this latch rather than an envelope detector, because at 300 mV pp a
* rectifier on the I gates moves its current by a few tens of percent, while
* the latch switches fully.
* Xsample_i and Xidle_q are not read. They are load copies that give outq one
* latch clock and one latch data input, as out has.
Xsample_q vdd vss gq_p gq_n gi_n gi_p lead_p lead_n ib_det cml_latch wd=2 wl=1 wc=4 units=1 lr=25  $ 50 uA, 0.3 V swing; a small regenerative pair and load keep the latch open on a weak clock
Xidle_i vdd vss gi_p gi_n gi_n gi_p idle_p idle_n ib_det cml_latch wd=2 wl=1 wc=4 units=1 lr=30  $ 7 kohm, 0.36 V swing, so it holds low at ss, 85 C and low poly resistance
Xsample_i vdd vss gi_p gi_n gq_n gq_p lag_p lag_n ib_det cml_latch wd=2 wl=1 wc=4 units=1 lr=25  $ same as Xsample_q
Xidle_q vdd vss gq_p gq_n gq_n gq_p qidle_p qidle_n ib_det cml_latch wd=2 wl=1 wc=4 units=1 lr=30  $ same as Xidle_i
Cwlead_p lead_p vss 3f
Cwlead_n lead_n vss 3f
Cwidle_p idle_p vss 3f
Cwidle_n idle_n vss 3f
Cwlag_p lag_p vss 3f
Cwlag_n lag_n vss 3f
Cwqidle_p qidle_p vss 3f
Cwqidle_n qidle_n vss 3f

* reading stage
* Both latches steer one tail, and Xidle_i's pair is the wider, so it takes
* most of the tail. A still I sends that share to the good side, which
* outweighs a dead Q's share on the bad side. A running I dumps it, and the Q
* reading decides. The 1:1 push and pull then read good above half.
Xmtail tail ib_det vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 50 uA, one unit
Xmrest good idle_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice Xmgood
Xmrun vdd idle_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice Xmrest, so a weak running reading still dumps the share
Xmgood good lead_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the converter's input pair
Xmbad bad lead_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to Xmgood
Xmload_good good good vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide lvt diode, so the pairs keep their drain room at ss and 1.71 V
Xmload_bad bad bad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xmload_good
Cwtail tail vss 2f
Cwgood good vss 2f
Cwbad bad vss 2f

* static output, x high when the reading is bad
Xmpush x bad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 copy of Xmload_bad
Xmcopy mirror good vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 copy of Xmload_good
Xmmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um at 50 uA, little load on x
Xmpull x mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to Xmmirror
Xmhold x iq_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds x high with iq_en low, so no gate below floats
Cwmirror mirror vss 2f
Cwx x vss 3f

* iq_lag
* With no I edges the reading is good, so iq_lag is high and the Q core
* stays on, quiet like the I core.
Xmlag_p iq_lag x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the pad line
Xmlag_n iq_lag x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of Xmlag_p
Cwiq_lag iq_lag vss 5f

* q_on = iq_en and (blank or iq_lag)
* The restart does not latch. A good reading in the restart ends it early,
* which cannot happen in the loop, because Q has no swing with its tails off.
Xmon_ne on_mid iq_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair
Xmon_nb q_on_n blank on_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as Xmon_ne
Xmon_ng q_on_n iq_lag on_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as Xmon_ne
Xmon_pe q_on_n iq_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds q_on low with iq_en low
Xmon_pb on_top blank vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair
Xmon_pg q_on_n iq_lag on_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as Xmon_pb
Xmout_p q_on q_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives about 30 fF of switch gates
Xmout_n q_on q_on_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of Xmout_p
Cwon_mid on_mid vss 1f
Cwon_top on_top vss 1f
Cwq_on_n q_on_n vss 2f
Cwq_on q_on vss 5f

* restart timer
* q_on high charges the timer through the long resistor (the blanking while Q
* regrows), q_on low discharges it through the short one (the restart). The
* restart then lasts RC times the log of the two thresholds' ratio, which
* moves less over the corners than a charge towards vdd would.
Xmtime_p charge q_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on-resistance far below Xrslow
Xmtime_n discharge q_on_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on-resistance far below Xrfast
Xrslow charge timer vss sky130_fd_pr__res_high_po w=0.35 l=38  $ 35 kohm, blanking about 20 ns at tt
Xrfast timer discharge vss sky130_fd_pr__res_high_po w=0.35 l=17.5  $ 16 kohm, restart about 10 ns at tt
Xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ about 0.8 pF
Cwcharge charge vss 1f
Cwdischarge discharge vss 1f
Cwtimer timer vss 2f

* blank stays high from the lower threshold until the timer passes the upper
Xmst_n1 st_n timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ upper threshold against Xmst_nf
Xmst_n2 blank timer st_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as Xmst_n1
Xmst_nf vdd blank st_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ hysteresis
Xmst_p1 st_p timer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lower threshold against Xmst_pf
Xmst_p2 blank timer st_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as Xmst_p1
Xmst_pf vss blank st_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hysteresis
Cwst_n st_n vss 1f
Cwst_p st_p vss 1f
Cwblank blank vss 2f
.ends iq_detect
