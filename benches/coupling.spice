rivdiv coupling: H of one core and the coupling's k = y H, VCO off
.include $ROOT/benches/drive.spice

VTEST test_en 0 0
.param iq_start = 1
.param iq_mode = 1

* Core A is measured. It is loaded as the I core of rivdiv is: its own fb,
* the LO-buffer replica, the detector, the prescaler input and the coupling
* into core B's TIA input. Core B closes no path back to A, so A's TIA input
* takes its coupling current from a bench source instead.
XBIAS vdd 0 trim0 trim1 trim2 test_en iq_en iq_en ib_buf ib_mix ib_mixp ib_tia ib_tiap ib_fol ib_pre ib_c2c vgm
+ ib_bufq ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq ib_det bias
XBUF vdd 0 in_p in_n ib_buf vgm lo_p lo_n input_buffer
XBUFQ vdd 0 in_p in_n ib_bufq vgm loq_p loq_n input_buffer
XCORE vdd 0 lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol out_p out_n out_p out_n tia_p tia_n tia_p tia_n
+ cpl_p cpl_n core
XCOREQ vdd 0 loq_n loq_p vgm ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq outq_p outq_n outq_p outq_n tiaq_p tiaq_n
+ tiaq_p tiaq_n cplq_p cplq_n core
XCPLQ 0 out_p out_n cplq_p cplq_n coupling
XCPLI 0 src_p src_n cpl_p cpl_n coupling
XDET vdd 0 out_p out_n outq_p outq_n ib_det iq_en iq_lag q_on iq_detect
XPRE vdd 0 out_p out_n outq_p outq_n iq_en ib_pre pre_p pre_n prescaler
XC2C vdd 0 pre_p pre_n ib_c2c test_en pre_clk cml2cmos
CPRE pre_clk 0 10f
CWVGM vgm 0 30f
CWLOP lo_p 0 15f
CWLON lo_n 0 15f
CWLOQP loq_p 0 15f
CWLOQN loq_n 0 15f

* coupling source, at the output common mode through a follower's
* output resistance
VSRCP src_drive_p 0 dc 0.55 ac 0
VSRCN src_drive_n 0 dc 0.55 ac 0
RSRCP src_drive_p src_p 50
RSRCN src_drive_n src_n 50

* current into A's TIA input, +1 into cpl_p and -1 into cpl_n
IINP 0 cpl_p dc 0 ac 0
IINN 0 cpl_n dc 0 ac 0

.control
* VCO off
alter @VINP[acmag] = 0
alter @VINN[acmag] = 0

alter @IINP[acmag] = 1
alter @IINN[acmag] = 1
alter @IINN[acphase] = 180
ac dec 50 1e7 2e10
let h = v(out_p) - v(out_n)

alter @IINP[acmag] = 0
alter @IINN[acmag] = 0
alter @VSRCP[acmag] = 0.5
alter @VSRCN[acmag] = 0.5
alter @VSRCN[acphase] = 180
ac dec 50 1e7 2e10
let k = (v(out_p) - v(out_n))/(v(src_p) - v(src_n))
let h = ac1.h

* fout of 4.70 and 5.06 GHz
let h_phase = cph(h)*180/pi
let h_mag = mag(h)
let k_mag = mag(k)
let k_sign = -imag(k)
let k_round = k_mag*k_mag
meas ac phase_low find h_phase at=2.35e9
meas ac phase_high find h_phase at=2.53e9
meas ac size_low find h_mag at=2.35e9
meas ac size_high find h_mag at=2.53e9
meas ac k_low find k_mag at=2.35e9
meas ac k_high find k_mag at=2.53e9
meas ac rejk_low find k_sign at=2.35e9
meas ac rejk_high find k_sign at=2.53e9
meas ac round_trip_max max k_round
meas ac round_trip_hz max_at k_round
let h_lag_low_deg = -phase_low
let h_lag_high_deg = -phase_high
let h_kohm_low = size_low/1000
let h_kohm_high = size_high/1000
let k_max = max(k_low, k_high)
let rejk_min = min(rejk_low, rejk_high)
let round_trip_ghz = round_trip_hz/1e9
echo "h_lag_low_deg = $&h_lag_low_deg"
echo "h_lag_high_deg = $&h_lag_high_deg"
echo "h_kohm_low = $&h_kohm_low"
echo "h_kohm_high = $&h_kohm_high"
echo "k_max = $&k_max"
echo "rejk_min = $&rejk_min"
echo "round_trip_ghz = $&round_trip_ghz"
.endc
.end
