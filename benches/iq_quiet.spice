rivdiv receive mode with no input, both outputs after a seeded kick
.include $ROOT/benches/setup.spice

VDD vdd 0 {vdd}
VTEST test_en 0 0
CPRE pre_clk 0 10f
.param iq_start = 1
.param iq_mode = 1

* VCO pins held at their common mode through 50 ohm, no signal
VINP vcop 0 0.9
VINN vcon 0 0.9
RINP vcop in_p 50
RINN vcon in_n 50

xdut vdd 0 in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv

* Both loops get the seed at 1 ns. The read window (10 to 70 ns) is longer
* than the detector's slowest restart period (52 ns at ss_cold), so a restart
* of the Q core would fall inside it.
.param seed_time = 1n
.param seed_q = 20u
.param seed_q_time = 1n

* the step cap of the quiet bench, which resolves a 2.4 GHz oscillation
.tran 50p 70n
.save v(out_p) v(out_n) v(outq_p) v(outq_n) v(xdut.q_on) i(VDD)

.csparam vhalf={vdd/2}

.control
run
let vout_diff = v(out_p) - v(out_n)
let voutq_diff = v(outq_p) - v(outq_n)
meas tran out_pp pp vout_diff from=10n to=70n
meas tran outq_pp pp voutq_diff from=10n to=70n
meas tran ivdd avg i(VDD) from=10n to=70n
let vout_pp_mv = out_pp*1000
let voutq_pp_mv = outq_pp*1000
let vout_pp_max_mv = max(vout_pp_mv, voutq_pp_mv)
let ivdd_ma = -ivdd*1000
let q_off = v(xdut.q_on) lt vhalf
let n = length(q_off)
let falls = (q_off[1,n-1] - q_off[0,n-2]) gt 0
let restarts = mean(falls)*length(falls)
echo "vout_pp_mv = $&vout_pp_mv"
echo "voutq_pp_mv = $&voutq_pp_mv"
echo "vout_pp_max_mv = $&vout_pp_max_mv"
echo "ivdd_ma = $&ivdd_ma"
echo "restarts = $&restarts"
.endc
.end
