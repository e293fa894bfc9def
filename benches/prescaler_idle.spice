rivdiv test prescaler and CML-to-CMOS converter, test mode with no LO
.csparam vdd={vdd}

* supplies and bias
Vddpre vdd_pre 0 {vdd}
Vddc2c vdd_c2c 0 {vdd}
Vtest_en test_en 0 {vdd}
Ipre 0 ib_pre 50u
Ic2c 0 ib_c2c 50u

* no LO, a 4 mV differential kick at 2 ns to start any free-running
Vlop lo_p 0 pwl(0 0.7 2n 0.7 2.02n 0.702 2.1n 0.702 2.12n 0.7)
Vlon lo_n 0 pwl(0 0.7 2n 0.7 2.02n 0.698 2.1n 0.698 2.12n 0.7)
Rlop lo_p in_p 100
Rlon lo_n in_n 100

* the Q input, not selected, at the same common mode
Vloq loq 0 0.7
Rloqp loq inq_p 100
Rloqn loq inq_n 100

Xpre vdd_pre 0 in_p in_n inq_p inq_n 0 ib_pre pre_p pre_n prescaler
Xc2c vdd_c2c 0 pre_p pre_n ib_c2c test_en pre_clk cml2cmos
Cload pre_clk 0 10f

* The operating point leaves every latch balanced, so the latches get a kick
* of their own at 10 ns: 5 uA each way for 250 ps into the q nodes of the
* first and third stages, which moves q1 by about 20 mV and q3 by about 40 mV.
* A sound prescaler is back in its held state within a nanosecond.
Ikick1 xpre.q1_n xpre.q1_p pwl(0 0 10n 0 10.05n 5u 10.3n 5u 10.35n -5u 10.6n -5u 10.65n 0)
Ikick3 xpre.q3_n xpre.q3_p pwl(0 0 10n 0 10.05n 5u 10.3n 5u 10.35n -5u 10.6n -5u 10.65n 0)

.control
set num_threads=1

* The 50 ps cap gives ten steps a period of the fastest free-running first
* stage seen (1.9 GHz, with no offset). A still circuit needs no finer step,
* and trapezoidal steps keep a growing mode growing (runs/bench_time.md).
tran 5p 100n 0 50p

* rising edges in the last 60 ns, at pre_clk and at the first stage
let threshold = vdd/2
let above = v(pre_clk) gt threshold
let n = length(above)
let late = time[1,n-1] ge 40n
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let counted = rising*late
let pre_edges = mean(counted)*length(counted)
let stage1 = v(xpre.q1_p) gt v(xpre.q1_n)
let rising1 = (stage1[1,n-1] - stage1[0,n-2]) gt 0
let counted1 = rising1*late
let stage1_edges = mean(counted1)*length(counted1)
meas tran pre_clk_max max v(pre_clk) from=40n to=100n
let stage1_diff = v(xpre.q1_p)-v(xpre.q1_n)
meas tran stage1_min min stage1_diff from=40n to=100n
meas tran stage1_max max stage1_diff from=40n to=100n
print pre_edges stage1_edges
.endc
.end
