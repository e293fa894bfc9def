Test logic through d_cosim, two reference periods at 152.5 MHz

* pre_run = 0 stops clk_pre for the dead-clock case
.param pre_run = 1
.param fpre = 152.5e6
.param fref = 50e6

* stimulus
vclk_pre clk_pre_a 0 pulse(0 {vdd*pre_run} 1.3n 50p 50p {0.5/fpre - 50p} {1/fpre})
vclk_ref clk_ref_a 0 pulse(0 {vdd} 0 100p 100p {0.5/fref - 100p} {1/fref})
vrst_n rst_n_a 0 pwl(0 0 5n 0 5.1n {vdd})
vstart start_a 0 pwl(0 0 15n 0 15.1n {vdd})
vhigh high 0 {vdd}

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p

aclocks [clk_pre_a clk_ref_a rst_n_a start_a] [clk_pre clk_ref rst_n start] bridge_in

* window_sel = 0, expected = 6, tolerance = 1
aconfig [0 0
+        0 0 0 0 0 0 0 0 0 0 0 0 0 high high 0
+        0 0 0 high]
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

.control
set num_threads=1
tran 50p 150n

* figures from the bits at the end
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let count = count + weight * v(q$bit)[last]
  let weight = weight * 2
end
let done_end = v(q_done)[last]
let pass_end = v(q_pass)[last]
echo "done = $&done_end"
echo "count = $&count"
echo "pass = $&pass_end"
.endc

.end
