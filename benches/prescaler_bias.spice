rivdiv test-path bias settling after test_en, no VCO input
.include $ROOT/benches/setup.spice

VDD vdd 0 {vdd}

* no loop seed, since the VCO is off
.param seed = 0
.param seed_time = 0

* VCO pins at their common mode through 50 ohm
VINP vcop 0 0.9
VINN vcon 0 0.9
RINP vcop in_p 50
RINN vcon in_n 50

xdut vdd vss in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv
CPRE pre_clk 0 10f

* test_en from a tester pin, as in the testmode bench
.param step_time = 20n stop_time = 320n
.csparam step_time = {step_time}
.csparam stop_time = {stop_time}
VTEST test_en_src 0 pwl(0 0 {step_time} 0 {step_time + 50p} {vdd})
RTEST test_en_src test_en 50

.save v(xdut.ib_pre) v(xdut.ib_c2c) v(xdut.xbias.pgate) v(xdut.vgm) i(VDD)

.control
set num_threads=1
tran 20p $&stop_time 0 100p

* Supply current step of the test path, from the 19 ns before test_en to the
* last 20 ns of the record
let t_on = step_time
let t_before = t_on - 1n
let t_end = stop_time
let t_last = stop_time - 20n
let t_early = stop_time - 40n
meas tran i_off avg i(VDD) from=1n to=$&t_before
meas tran i_on avg i(VDD) from=$&t_last to=$&t_end
meas tran i_on_early avg i(VDD) from=$&t_early to=$&t_last
let step_ma = (i_off - i_on)*1e3
let drift_pct = 100*abs(i_on - i_on_early)/abs(i_on - i_off)

* Settled means within 2% of the step from then on. The divider's own current
* is in the same supply, so a disturbed reference shows here too.
let outside = abs(i(VDD) - i_on) gt 0.02*abs(i_on - i_off)
let late_outside = outside*time*(time gt t_on)
meas tran last_outside max late_outside
let settle_ns = (last_outside - t_on)*1e9

* ib_pre within 2 mV, about 3% of the tail current
meas tran ib_pre_v avg v(xdut.ib_pre) from=$&t_last to=$&t_end
let pre_outside = abs(v(xdut.ib_pre) - ib_pre_v) gt 2m
let pre_late = pre_outside*time*(time gt t_on)
meas tran pre_last max pre_late
let ib_pre_settle_ns = (pre_last - t_on)*1e9

* largest move of pgate and vgm after test_en
meas tran pgate_off avg v(xdut.xbias.pgate) from=1n to=$&t_before
meas tran vgm_off avg v(xdut.vgm) from=1n to=$&t_before
let pgate_move = abs(v(xdut.xbias.pgate) - pgate_off)
let vgm_move = abs(v(xdut.vgm) - vgm_off)
meas tran pgate_max_move max pgate_move from=$&t_on to=$&t_end
meas tran vgm_max_move max vgm_move from=$&t_on to=$&t_end
let pgate_move_mv = 1e3*pgate_max_move
let vgm_move_mv = 1e3*vgm_max_move

* A current still drifting at the end leaves settle_ns without meaning, so
* it is printed as -1 then.
if drift_pct gt 0.5
  echo "prescaler_bias: the supply current still drifts at the end, so settle_ns is not valid"
  let settle_ns = -1
end
echo "step_ma = $&step_ma"
echo "settle_ns = $&settle_ns"
echo "ib_pre_v = $&ib_pre_v"
echo "ib_pre_settle_ns = $&ib_pre_settle_ns"
echo "pgate_move_mv = $&pgate_move_mv"
echo "vgm_move_mv = $&vgm_move_mv"
echo "drift_pct = $&drift_pct"
wrdata settling.dat v(xdut.ib_pre) v(xdut.ib_c2c) v(xdut.xbias.pgate) i(VDD)
.endc
.end
