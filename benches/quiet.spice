rivdiv with no input, supply ramp and bias start-up
.include $ROOT/benches/setup.spice

* supply ramps from zero, as at power-up
.param ramp_time = 1u
VDD vdd 0 pwl(0 0 {ramp_time} {vdd})
VTEST test_en 0 0
CPRE pre_clk 0 10f

* VCO pins held at their common mode through 50 ohm, no signal
VINP vcop 0 0.9
VINN vcon 0 0.9
RINP vcop in_p 50
RINN vcon in_n 50

xdut vdd 0 in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv

* The bias settles about 0.5 us after the ramp, so the seed kick comes at
* 2 us and the output is read over the 50 ns after it.
.param seed_time = 2u

* A 50 ps step limit keeps a 2.4 GHz oscillation resolved while the bias settles.
.tran 50p 2.05u
.save v(out_p) v(out_n) v(xdut.vgm) i(VDD)

.control
run
let vout_diff = v(out_p) - v(out_n)
meas tran vout_pp pp vout_diff from=2.01u to=2.05u
meas tran vgm_v avg v(xdut.vgm) from=1.9u to=2u
meas tran ivdd avg i(VDD) from=1.9u to=2u
let vout_pp_mv = vout_pp*1000
let ivdd_ma = -ivdd*1000

* Started means vgm near its replica level and the tails drawing current.
* Unstarted, the whole circuit draws about 0.3 mA, and at code 0 at ss_cold
* a started one draws 7 mA.
* Comparisons are written gt and lt, since ngspice reads < and > on a
* control line as redirection.
let bias_started = (vgm_v gt 0.7) * (vgm_v lt 1.5) * (ivdd_ma gt 2)
echo "vout_pp_mv = $&vout_pp_mv"
echo "vgm_v = $&vgm_v"
echo "ivdd_ma = $&ivdd_ma"
echo "bias_started = $&bias_started"
.endc
.end
