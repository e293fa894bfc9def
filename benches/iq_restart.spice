rivdiv receive mode forced to start with Q leading, I and Q over the last 32 output periods
.include $ROOT/benches/drive.spice

xdut vdd 0 in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv
VTEST test_en 0 0
CPRE pre_clk 0 10f

* iq_en high from the start unless a run sets iq_start = 0 and iq_time
.param iq_start = 1
.param iq_mode = 1

* Forced start: until force_time a bench copy of the coupling, six times
* as strong and crossed the other way, joins out to the Q core's TIA input
* through kit PMOS switches. The pair then favours Q leading, and Q grows
* leading from the running I output. Once the switches open, leading is a
* stable state, and only the detector can end it.
.param force_time = 8n
VFORCE force_gate 0 pwl(0 0 {force_time} 0 {force_time + 0.1n} {vdd})
XFORCE1 0 out_p out_n force_n force_p coupling
XFORCE2 0 out_p out_n force_n force_p coupling
XFORCE3 0 out_p out_n force_n force_p coupling
XFORCE4 0 out_p out_n force_n force_p coupling
XFORCE5 0 out_p out_n force_n force_p coupling
XFORCE6 0 out_p out_n force_n force_p coupling
* PMOS, since the TIA input sits near 1.15 V
XSWP force_p force_gate xdut.cplq_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSWN force_n force_gate xdut.cplq_n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6

* 80 ns, so that a restart at the slow cold corner (off about 18 ns, then
* regrowth) is over before the last 32 output periods
.tran {step_max} {80n + step_max/2}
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
