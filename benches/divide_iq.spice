rivdiv receive mode, I and Q at one input frequency
.include $ROOT/benches/drive.spice

xdut vdd 0 in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv
VTEST test_en 0 0
CPRE pre_clk 0 10f

* Receive mode as the radio enters it: iq_en rises at 10 ns with the I loop
* locked. The Q tails take about 10 ns to come on, and Q then grows from the
* I output through the coupling. Its phase settles to quadrature with a time
* constant near 10 ns, so the figures are read over the last 32 output periods
* of an 80 ns record, where under mismatch the residue is about a tenth of a
* degree.
.param iq_start = 0
.param iq_mode = 1
.param iq_time = 10n

.tran {step_max} {80n + step_max/2}
.save v(in_p) v(in_n) v(out_p) v(out_n) v(outq_p) v(outq_n) v(iq_lag) i(VDD)

.control
run
let vin_diff = v(in_p) - v(in_n)
let vout_diff = v(out_p) - v(out_n)
let voutq_diff = v(outq_p) - v(outq_n)
set wr_singlescale
set wr_vecnames
wrdata iq.dat vin_diff vout_diff voutq_diff
meas tran ivdd avg i(VDD) from=68n to=80n
meas tran iq_lag_v find v(iq_lag) at=80n
let ivdd_ma = -ivdd*1000
echo "ivdd_ma = $&ivdd_ma"
echo "iq_lag_v = $&iq_lag_v"
.endc
.end
