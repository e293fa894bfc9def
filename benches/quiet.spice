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

* The bias takes up to 1.3 us after the ramp to settle within 0.1 mV (ss_cold
* starts last), so the seed kick comes at 3 us and the output is read over the
* 50 ns after it.
.param seed_time = 3u
.param read_time = 50n
.csparam seed_time = {seed_time}
.csparam read_time = {read_time}

* Step pacing. ngspice takes one step cap for the whole run, and a 50 ps cap
* over the ramp and start-up cost nearly all of the run. The cap is 10 ns
* there, and this sine on a node of its own holds the truncation error's step
* to about 40 ps from the kick on, so a 2.4 GHz oscillation is resolved in the
* read window. Breakpoints would do it too, but ngspice drops to backward
* Euler after each one, which damps an oscillation at this step.
VPACE pace 0 sin(0 0.5 4g {seed_time})
CPACE pace 0 1p

.tran 50p {seed_time + read_time} 0 10n
.save v(out_p) v(out_n) v(xdut.vgm) i(VDD)

.control
run
let vout_diff = v(out_p) - v(out_n)
let read_from = seed_time + 10n
let read_to = seed_time + read_time
let bias_from = seed_time - 100n
meas tran vout_pp pp vout_diff from=$&read_from to=$&read_to
meas tran vgm_v avg v(xdut.vgm) from=$&bias_from to=$&seed_time
meas tran ivdd avg i(VDD) from=$&bias_from to=$&seed_time
let vout_pp_mv = vout_pp*1000
let ivdd_ma = -ivdd*1000

* longest step after the kick
let n = length(time)
let step = time[1,n-1] - time[0,n-2]
let after_kick = time[0,n-2] ge seed_time
let step_max_ps = vecmax(step*after_kick)*1e12

* Started means vgm near its replica level and the tails drawing current.
* Unstarted, the whole circuit draws about 0.02 mA, and at code 0 at ss_cold
* a started one draws about 8 mA.
* Comparisons are written gt and lt, since ngspice reads < and > on a
* control line as redirection.
let bias_started = (vgm_v gt 0.7) * (vgm_v lt 1.5) * (ivdd_ma gt 2)
echo "vgm_v = $&vgm_v"
echo "ivdd_ma = $&ivdd_ma"
echo "bias_started = $&bias_started"
echo "step_max_ps = $&step_max_ps"

* An unresolved read window gives no result.
if step_max_ps le 50
  echo "vout_pp_mv = $&vout_pp_mv"
else
  echo "quiet: steps over 50 ps after the kick, the output swing is not valid"
  echo "vout_pp_mv = -1"
end
.endc
.end
