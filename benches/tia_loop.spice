rivdiv TIA shunt-feedback loop, Tian probe at the feedback resistors
.include $ROOT/benches/setup.spice

VDD vdd 0 {vdd}
VTEST test_en 0 0
.param seed_time = 0.5n

* no VCO drive, so the quad is balanced and the divider loop is open
VINP vcop 0 0.9
VINN vcon 0 0.9
RINP vcop in_p 50
RINN vcon in_n 50

* rivdiv without its test path, the TIA loop broken between tia and rf
XBIAS vdd 0 trim0 trim1 trim2 test_en iq_en iq_en ib_buf ib_mix ib_mixp ib_tia ib_tiap ib_fol ib_pre ib_c2c vgm
+ ib_bufq ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq ib_det bias
XBUF vdd 0 in_p in_n ib_buf vgm lo_p lo_n input_buffer
XCORE vdd 0 lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol out_p out_n out_p out_n tia_p tia_n rf_p rf_n cpl_p cpl_n core
XPRE vdd 0 out_p out_n 0 0 iq_en ib_pre pre_p pre_n prescaler

* couplings as the running Q side drives them, at low impedance
XCPLQ 0 out_p out_n 0 0 coupling
XCPLI 0 0 0 cpl_n cpl_p coupling

* differential Tian probe
VPROBEP tia_p rf_p dc 0 ac 1
VPROBEN tia_n rf_n dc 0 ac 1 180
IPROBEP 0 rf_p dc 0 ac 0
IPROBEN 0 rf_n dc 0 ac 0

.control
ac dec 40 1e7 1e11
let a_run = (i(VPROBEP) - i(VPROBEN))/2
let b_run = (v(rf_p) - v(rf_n))/2
alter @VPROBEP[acmag] = 0
alter @VPROBEN[acmag] = 0
alter @IPROBEP[acmag] = 1
alter @IPROBEN[acmag] = 1
alter @IPROBEN[acphase] = 180
ac dec 40 1e7 1e11
let c_run = (i(VPROBEP) - i(VPROBEN))/2
let d_run = (v(rf_p) - v(rf_n))/2
let a = ac1.a_run
let b = ac1.b_run

* Middlebrook's voltage and current ratios, combined into the return ratio
let ratio_v = -(b + 1)/b
let ratio_i = -c_run/(c_run + 1)
let loop = (ratio_v*ratio_i - 1)/(ratio_v + ratio_i + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac loop_gain_dc find loop_mag at=1e7
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let phase_margin_deg = 180 + unity_phase
let unity_ghz = unity_hz/1e9
echo "loop_gain_dc = $&loop_gain_dc"
echo "unity_ghz = $&unity_ghz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
