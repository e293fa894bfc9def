* CML divide-by-16 test prescaler
.subckt prescaler vdd vss in_p in_n inq_p inq_n iq_en ib_pre out_p out_n

* bias diode, 50 uA
Xmdiode ib_pre ib_pre vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of every tail, same width bin as the tails
Cwbias ib_pre vss 20f

* input bias levels
* The offset is the Vgs of one replica against six at the same current, so it
* grows with the overdrive of the first clock pair, which sets how much offset
* stops the first stage. An IR drop in poly fell short at ff, 85 C, low res.
Xmsink pbias ib_pre vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one unit, 50 uA
Xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps the drop below 0.8 V
Xmpsource_hi bias_hi pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xmpdiode
Xmpsource_lo bias_lo pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to Xmpdiode
Xmreplica_hi bias_hi bias_hi bias_rep vss sky130_fd_pr__nfet_01v8 w=6 l=0.45 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long, so its mismatch adds little to the offset
Xmreplica_lo1 bias_lo bias_lo bias_rep vss sky130_fd_pr__nfet_01v8 w=6 l=0.45 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ six copies of Xmreplica_hi
Xmreplica_lo2 bias_lo bias_lo bias_rep vss sky130_fd_pr__nfet_01v8 w=6 l=0.45 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmreplica_lo3 bias_lo bias_lo bias_rep vss sky130_fd_pr__nfet_01v8 w=6 l=0.45 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmreplica_lo4 bias_lo bias_lo bias_rep vss sky130_fd_pr__nfet_01v8 w=6 l=0.45 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmreplica_lo5 bias_lo bias_lo bias_rep vss sky130_fd_pr__nfet_01v8 w=6 l=0.45 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmreplica_lo6 bias_lo bias_lo bias_rep vss sky130_fd_pr__nfet_01v8 w=6 l=0.45 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrheadroom bias_rep vss vss sky130_fd_pr__res_high_po w=0.35 l=2.9  $ 3.9 kohm, shared by both replicas, puts the buffer tail near 0.3 V
Cwbias_hi bias_hi vss 2f
Cwbias_lo bias_lo vss 2f
Cwbias_rep bias_rep vss 2f

* input coupling
Xcinp in_p g_p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ 64 fF, passes 80% of the LO to the buffer gates
Xcinn in_n g_n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ matched to Xcinp
Xrbiasp bias_hi g_p vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 21 kohm, corner well below the LO
Xrbiasn bias_lo g_n vss sky130_fd_pr__res_high_po w=0.35 l=20  $ matched to Xrbiasp
Cwinp in_p vss 2f
Cwinn in_n vss 2f
Cwgp g_p vss 2f
Cwgn g_n vss 2f

* Q input, the load copy of the I input on outq
Xcinqp inq_p gq_p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ as Xcinp
Xcinqn inq_n gq_n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ as Xcinn
Xrbiasqp bias_hi gq_p vss sky130_fd_pr__res_high_po w=0.35 l=20  $ as Xrbiasp
Xrbiasqn bias_lo gq_n vss sky130_fd_pr__res_high_po w=0.35 l=20  $ as Xrbiasn
Cwinqp inq_p vss 2f
Cwinqn inq_n vss 2f
Cwgqp gq_p vss 2f
Cwgqn gq_n vss 2f

* input select
* iq_en hands the buffer's tail bias from the I pair to the Q pair. The tail
* gates are switched, not their sources, so the pairs keep their headroom.
Xmselinv_p iq_en_b iq_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic size
Xmselinv_n iq_en_b iq_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of Xmselinv_p
Xmseli ib_pre iq_en_b tail_i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes the diode's level, carries no DC
Xmselq ib_pre iq_en tail_q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to Xmseli
Xmoffi tail_i iq_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the idle pair's tails off
Xmoffq tail_q iq_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matched to Xmoffi
Cwiq_en_b iq_en_b vss 2f
Cwtail_i tail_i vss 3f
Cwtail_q tail_q vss 3f

* input buffer
* Xrdegen and Xcdegen cut the DC gain to about half the gain at the LO, so the
* deliberate offset and the input pair's mismatch reach the first stage with
* less gain than the LO does. The idle test and division at 2.53 GHz on the
* slow hot corner both rest on that ratio.
Xrbufp vdd ck_p vss sky130_fd_pr__res_high_po w=1.41 l=7  $ 1.9 kohm, gain 2.6 at the LO, and a common mode low enough for the first clock pair
Xrbufn vdd ck_n vss sky130_fd_pr__res_high_po w=1.41 l=7  $ matched to Xrbufp
Xmbufp ck_n g_p src_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sets most of the LO load
Xmbufn ck_p g_n src_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to Xmbufp
Xmbuftailp src_p tail_i vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ five units, 0.25 mA
Xmbuftailn src_n tail_i vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to Xmbuftailp
Xrdegen src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=5  $ 1.4 kohm, DC gain 1.4 against 2.6 at the LO
Xcdegen src_p src_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 460 fF, zero near 240 MHz
Cwsrc_p src_p vss 3f
Cwsrc_n src_n vss 3f
Xmbufqp ck_n gq_p srcq_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Q pair, as Xmbufp on the same loads
Xmbufqn ck_p gq_n srcq_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to Xmbufqp
Xmbuftailqp srcq_p tail_q vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as Xmbuftailp
Xmbuftailqn srcq_n tail_q vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to Xmbuftailqp
Xrdegenq srcq_p srcq_n vss sky130_fd_pr__res_high_po w=1.41 l=5  $ as Xrdegen
Xcdegenq srcq_p srcq_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ as Xcdegen
Cwsrcq_p srcq_p vss 3f
Cwsrcq_n srcq_n vss 3f
Cwckp ck_p vss 5f
Cwckn ck_n vss 5f

* divider chain
Xstage1 vdd vss q1_n q1_p ck_p ck_n q1_p q1_n ib_pre cml_dff wd=6 wl=14 wc=6 units=6 lr=6.5  $ 0.3 mA a latch, 0.53 V swing, wide regenerative pair so a weak clock still divides
Xstage2 vdd vss q2_n q2_p q1_p q1_n q2_p q2_n ib_pre cml_dff wd=3 wl=8 wc=6 units=3 lr=14.7  $ 0.15 mA, 0.55 V swing
Xstage3 vdd vss q3_n q3_p q2_p q2_n q3_p q3_n ib_pre cml_dff wd=2 wl=5 wc=4 units=2 lr=22.7  $ 0.1 mA, 0.55 V swing
Xstage4 vdd vss out_n out_p q3_p q3_n out_p out_n ib_pre cml_dff wd=2 wl=5 wc=4 units=2 lr=22.7  $ same as stage 3
Cwq1p q1_p vss 3f
Cwq1n q1_n vss 3f
Cwq2p q2_p vss 3f
Cwq2n q2_n vss 3f
Cwq3p q3_p vss 3f
Cwq3n q3_n vss 3f
Cwoutp out_p vss 5f
Cwoutn out_n vss 5f
.ends prescaler
