rivdiv division at one input frequency
.include $ROOT/benches/drive.spice

xdut vdd 0 in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv
VTEST test_en 0 0
CPRE pre_clk 0 10f

.tran {step_max} {24n + step_max/2}
.save v(in_p) v(in_n) v(out_p) v(out_n) i(VDD)

.control
run
let vin_diff = v(in_p) - v(in_n)
let vout_diff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata divide.dat vin_diff vout_diff
meas tran vout_pp pp vout_diff from=16n to=24n
meas tran ivdd avg i(VDD) from=16n to=24n
let vout_cm = (v(out_p) + v(out_n))/2
meas tran out_cm_v avg vout_cm from=16n to=24n
let vout_pp_mv = vout_pp*1000
let ivdd_ma = -ivdd*1000
echo "vout_pp_mv = $&vout_pp_mv"
echo "ivdd_ma = $&ivdd_ma"
.endc
.end
