rivdiv core alone dividing a bench LO, loops closed at its pins
.include $ROOT/benches/lo_load.spice
.include $ROOT/benches/trim_codes.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* recorded trim code of this corner, as the bias block applies it
.param trim_code = {corner_index == 0 ? trim_code_tt : corner_index == 1 ? trim_code_ss_cold : corner_index == 2 ? trim_code_ss_hot : trim_code_ff_cold}

* LO as the input buffer gives it at 200 mV from the VCO: about 0.32 V peak
* differential at the quad-gate common mode, through the buffer's load
* resistors (about 150 ohm a side)
.param fin = 4.88e9
.param vlo = 0.32
.param lo_cm = 1.45
VLOP lo_src_p 0 dc {lo_cm} sin({lo_cm} {vlo/2} {fin})
VLON lo_src_n 0 dc {lo_cm} sin({lo_cm} {-vlo/2} {fin})
RLOP lo_src_p lo_p 150
RLON lo_src_n lo_n 150

* Bias currents as the bias block's mirrors give them, 50 uA for 9 units
* (TIA 8 + code, its PMOS feed 5 + code, followers 6 + code),
* each with a cascoded mirror's output resistance and its wire load.
* ib_mixp and ib_tiap are sinks, the others sources.
IMIX vdd ib_mix 50u
RMIX vdd ib_mix 2meg
CMIX ib_mix 0 10f
IMIXP ib_mixp 0 50u
RMIXP ib_mixp 0 2meg
CMIXP ib_mixp 0 10f
ITIA vdd ib_tia {50u*(8 + trim_code)/9}
RTIA vdd ib_tia 2meg
CTIA ib_tia 0 10f
ITIAP ib_tiap 0 {50u*(5 + trim_code)/9}
RTIAP ib_tiap 0 2meg
CTIAP ib_tiap 0 10f
IFOL vdd ib_fol {50u*(6 + trim_code)/9}
RFOL vdd ib_fol 2meg
CFOL ib_fol 0 10f

* gm-gate level from the bias block's replica: 50 uA into a 2 um LVT diode
* over its tail resistor
IVGM vdd vgm 50u
RVGM vdd vgm 2meg
XVGMN vgm vgm vgm_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVGMR vgm_tail 0 0 sky130_fd_pr__res_high_po w=1.41 l=26
CVGM vgm 0 20f

* fb joined to out and rf to tia, as in rivdiv
xdut vdd vss lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol out_p out_n out_p out_n tia_p tia_n tia_p tia_n cpl_p cpl_n core

* LO buffer replica on its own supply
VLOAD vdd_load 0 {vdd}
XLOAD vdd_load 0 out_p out_n lo_load

* loop seed, the same pseudo-random differential current as the rivdiv benches
.param seed = 20u
.param seed_time = 0.5n
* the seed file also holds the Q loop's wave, unused here
.param seed_q_time = 0.5n
.include $ROOT/benches/seed.spice
BSEEDP 0 out_p i = {seed}*v(seed_wave)
BSEEDN 0 out_n i = {-seed}*v(seed_wave)

* Steps of at most 4 ps halve the run time against 2 ps and move the
* figures by well under the limits' margins (runs/timestep.md).
.tran 4p 24n
.save v(lo_src_p) v(lo_src_n) v(out_p) v(out_n) i(VDD)

.control
run
let vin_diff = v(lo_src_p) - v(lo_src_n)
let vout_diff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata divide.dat vin_diff vout_diff
meas tran vout_pp pp vout_diff from=16n to=24n
meas tran ivdd avg i(VDD) from=16n to=24n
let vout_pp_mv = vout_pp*1000
let ivdd_ma = -ivdd*1000
echo "vout_pp_mv = $&vout_pp_mv"
echo "ivdd_ma = $&ivdd_ma"
.endc
.end
