rivdiv receive mode from a start, I and Q over the last 32 output periods
.include $ROOT/benches/drive.spice

xdut vdd 0 in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv
VTEST test_en 0 0
CPRE pre_clk 0 10f

* iq_en high from the start unless a run sets iq_start = 0 and iq_time
.param iq_start = 1
.param iq_mode = 1

.tran {step_max} {60n + step_max/2}
.save v(in_p) v(in_n) v(out_p) v(out_n) v(outq_p) v(outq_n) v(iq_lag) v(xdut.q_on)

.csparam vhalf={vdd/2}

.control
run
let vin_diff = v(in_p) - v(in_n)
let vout_diff = v(out_p) - v(out_n)
let voutq_diff = v(outq_p) - v(outq_n)
set wr_singlescale
set wr_vecnames
wrdata iq.dat vin_diff vout_diff voutq_diff

* restarts: falling edges of q_on
let q_off = v(xdut.q_on) lt vhalf
let n = length(q_off)
let falls = (q_off[1,n-1] - q_off[0,n-2]) gt 0
let restarts = mean(falls)*length(falls)
let iq_lag_end = v(iq_lag)[n-1] gt vhalf
echo "restarts = $&restarts"
echo "iq_lag_end = $&iq_lag_end"
.endc
.end
