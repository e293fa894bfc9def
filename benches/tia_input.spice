rivdiv TIA input impedance and transimpedance, beside a plain resistive load
.include $ROOT/benches/drive.spice

* the TIA and its neighbours as leaf blocks, on the schematic
.include $ROOT/circuits/mixer.spice
.include $ROOT/circuits/tia.spice
.include $ROOT/circuits/follower.spice

VTEST test_en 0 0

* no VCO drive, the quad at balance
.param vin = 0

* mixer, TIA and followers wired by hand, gm gates biased as in the core
XBIAS vdd 0 trim0 trim1 trim2 test_en iq_en iq_en ib_buf ib_mix ib_mixp ib_tia ib_tiap ib_fol ib_pre ib_c2c vgm
+ ib_bufq ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq ib_det bias
XBUF vdd 0 in_p in_n ib_buf vgm lo_p lo_n input_buffer
XRBP vgm gm_p 0 sky130_fd_pr__res_high_po w=2.85 l=2.0
XRBN vgm gm_n 0 sky130_fd_pr__res_high_po w=2.85 l=2.0
XMIX vdd 0 lo_p lo_n gm_p gm_n ib_mix ib_mixp mix_p mix_n mixer
XTIA vdd 0 mix_p mix_n ib_tia ib_tiap tia_p tia_n tia_p tia_n tia
XFOL vdd 0 tia_p tia_n ib_fol out_p out_n follower
RPRE ib_pre vdd 1k
RC2C ib_c2c vdd 1k

* Reference: the same gm pair, quad, tail and bleed (sizes as in the mixer),
* with the PMOS output sources and the TIA replaced by poly loads that drop
* the TIA loads' 0.48 V at the quad's 1 mA, into a copy of the followers.
XBIASR vdd 0 trim0 trim1 trim2 test_en iq_en iq_en rib_buf rib_mix rib_mixp rib_tia rib_tiap rib_fol rib_pre rib_c2c rvgm
+ rib_bufq rib_mixq rib_mixpq rib_tiaq rib_tiapq rib_folq rib_det bias
XRRBP rvgm rgm_p 0 sky130_fd_pr__res_high_po w=2.85 l=2.0
XRRBN rvgm rgm_n 0 sky130_fd_pr__res_high_po w=2.85 l=2.0
XRG1 rsrc_p rgm_p rtail 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5
XRG2 rsrc_n rgm_n rtail 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72.5 ps=72.5
XRQ1 rmix_p lo_p rsrc_p 0 sky130_fd_pr__nfet_01v8_lvt w=72 l=0.18 nf=12 ad=10.44 as=10.44 pd=86.76 ps=86.76
XRQ2 rmix_n lo_n rsrc_p 0 sky130_fd_pr__nfet_01v8_lvt w=72 l=0.18 nf=12 ad=10.44 as=10.44 pd=86.76 ps=86.76
XRQ3 rmix_n lo_p rsrc_n 0 sky130_fd_pr__nfet_01v8_lvt w=72 l=0.18 nf=12 ad=10.44 as=10.44 pd=86.76 ps=86.76
XRQ4 rmix_p lo_n rsrc_n 0 sky130_fd_pr__nfet_01v8_lvt w=72 l=0.18 nf=12 ad=10.44 as=10.44 pd=86.76 ps=86.76
XRMREF rib_mix rib_mix 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRMT rtail rib_mix 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=34.8 pd=290 ps=290
XRMPREF rib_mixp rib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.2 ps=13.2
XRMB1 rsrc_p rib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.8 l=0.5 nf=6 ad=5.5 as=5.5 pd=42 ps=42
XRMB2 rsrc_n rib_mixp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.8 l=0.5 nf=6 ad=5.5 as=5.5 pd=42 ps=42
XRLP vdd rmix_p 0 sky130_fd_pr__res_high_po w=2.85 l=2.4
XRLN vdd rmix_n 0 sky130_fd_pr__res_high_po w=2.85 l=2.4
XFOLR vdd 0 rmix_p rmix_n rib_fol rout_p rout_n follower
XLOADR vdd_load 0 rout_p rout_n lo_load
RRPRE rib_pre vdd 1k
RRC2C rib_c2c vdd 1k
RRTIA rib_tia vdd 1k
RRTIAP rib_tiap 0 1k
RRBUF rib_buf vdd 1k

* differential test current into each stage's input; zin is the TIA input node
* with the mixer's drains on it, as the loop sees it
IINP 0 mix_p dc 0 ac 0.5
IINN 0 mix_n dc 0 ac 0.5 180
IRP 0 rmix_p dc 0 ac 0.5
IRN 0 rmix_n dc 0 ac 0.5 180

.param fout = 2.44e9

.control
ac dec 40 1e8 2e10
let zin = mag(v(mix_p) - v(mix_n))
let zt = mag(v(tia_p) - v(tia_n))
let zplain = mag(v(rmix_p) - v(rmix_n))
set wr_singlescale
set wr_vecnames
wrdata tia_input.dat zin zt zplain
meas ac zin_dc_ohm find zin at=1e8
meas ac zin_fout_ohm find zin at=2.44e9
meas ac zt_dc_ohm find zt at=1e8
meas ac zt_fout_ohm find zt at=2.44e9
meas ac zt_3fout_ohm find zt at=7.32e9
meas ac zplain_dc_ohm find zplain at=1e8
meas ac zplain_fout_ohm find zplain at=2.44e9
meas ac zplain_3fout_ohm find zplain at=7.32e9
let zt_half = zt_dc_ohm/sqrt(2)
let zplain_half = zplain_dc_ohm/sqrt(2)
meas ac zt_bw when zt=zt_half fall=1
meas ac zplain_bw when zplain=zplain_half fall=1
let zt_bw_ghz = zt_bw/1e9
let zplain_bw_ghz = zplain_bw/1e9
let gain_over_plain = zt_fout_ohm/zplain_fout_ohm
echo "zin_dc_ohm = $&zin_dc_ohm"
echo "zin_fout_ohm = $&zin_fout_ohm"
echo "zt_dc_ohm = $&zt_dc_ohm"
echo "zt_fout_ohm = $&zt_fout_ohm"
echo "zt_3fout_ohm = $&zt_3fout_ohm"
echo "zt_bw_ghz = $&zt_bw_ghz"
echo "zplain_dc_ohm = $&zplain_dc_ohm"
echo "zplain_fout_ohm = $&zplain_fout_ohm"
echo "zplain_3fout_ohm = $&zplain_3fout_ohm"
echo "zplain_bw_ghz = $&zplain_bw_ghz"
echo "gain_over_plain = $&gain_over_plain"
.endc
.end
