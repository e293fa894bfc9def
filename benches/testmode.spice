Test mode, divider prescaler into the test logic over two 50 MHz periods

* drive, supply, trim code, LO-buffer load and seed
.include $ROOT/benches/drive.spice

xdut vdd vss in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv

* test_en from a CMOS-level tester pin
vtest_en test_en_src vss pwl(0 0 1n 0 1.05n {vdd})
rtest_en test_en_src test_en 50

* counter clock input and about 100 um of route
xpre_load pre_clk vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* tester reference, 50 MHz into the logic's input and route
vclk_ref clk_ref_src vss pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk_ref clk_ref_src clk_ref_a 50
xref_load clk_ref_a vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* Reset is pulsed from 0.2 to 1 ns. The pulse starts high because the
* co-simulated logic sees a reset only on a falling edge of rst_n.
vrst_n rst_n_a vss pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1n 0 1.05n {vdd})

* The window opens on the third clk_ref edge after start, at 45 ns, when the
* test path's bias has settled (under 30 ns after test_en at ss_cold). It
* closes at 85 ns and done rises near 125 ns.
vstart start_a vss pwl(0 0 3n 0 3.05n {vdd})
vhigh high vss {vdd}

* Latch kick, the same as in the prescaler_idle bench but at 35 ns, after the
* bias has settled and before the window. With no input a sound prescaler is
* back at rest long before counting starts.
ikick1 xdut.xpre.q1_n xdut.xpre.q1_p pwl(0 0 35n 0 35.05n 5u 35.3n 5u 35.35n -5u 35.6n -5u 35.65n 0)
ikick3 xdut.xpre.q3_n xdut.xpre.q3_p pwl(0 0 35n 0 35.05n 5u 35.3n 5u 35.35n -5u 35.6n -5u 35.65n 0)

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p

aclocks [pre_clk clk_ref_a rst_n_a start_a] [clk_pre clk_ref rst_n start] bridge_in

* window_sel = 0, expected = 6, tolerance = 1
aconfig [vss vss
+        vss vss vss vss vss vss vss vss vss vss vss vss vss high high vss
+        vss vss vss high]
+       [sel1 sel0
+        e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0
+        t3 t2 t1 t0] bridge_in

* din and dout bit order as in rivdiv_test_cosim
acounter [clk_pre clk_ref rst_n start sel1 sel0
+         e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0
+         t3 t2 t1 t0]
+        [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 d_done d_pass] counter
.model counter d_cosim simulation="$ROOT/build/cosim/rivdiv_test_cosim.so" delay=300p

aresults [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 d_done d_pass]
+        [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 q_done q_pass] bridge_out

.csparam vhalf={vdd/2}
.csparam vin={vin}

.control
set num_threads=1

* The 10 ps step cap moves the pre_clk edges by about 1 ps against 5 ps, and
* no pre_clk edge comes within 0.6 ns of a window edge (runs/bench_time.md).
* With no drive the circuit sits still, so it gets the 50 ps cap of the
* prescaler_idle bench, which still catches a free-running prescaler.
if vin gt 0
  tran 2p 130n 0 10p
else
  tran 2p 130n 0 50p
end

* figures from the bits at the end
let last = length(time) - 1
let count_end = 0
let weight = 1
let undefined = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 _done _pass
  let level = v(q$bit)[last]
  let undefined = undefined + (level gt 0.01) * (level lt 0.99)
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let count_end = count_end + weight * v(q$bit)[last]
  let weight = weight * 2
end
let done_end = v(q_done)[last]
let pass_end = v(q_pass)[last]
let iq_lag_end = v(iq_lag)[last] gt vhalf

* A window that has not finished gives no result. We print a count and pass
* that fail their limits rather than whatever the outputs still hold.
if (done_end gt 0.99) & (undefined lt 0.5)
  echo "done = $&done_end"
  echo "count = $&count_end"
  echo "pass = $&pass_end"
  echo "iq_lag = $&iq_lag_end"
else
  echo "testmode: done is still low at 130 ns, the count is not valid"
  echo "done = 0"
  echo "count = -1"
  echo "pass = 0"
  echo "iq_lag = 0"
end
.endc

.end
