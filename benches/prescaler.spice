rivdiv test prescaler and CML-to-CMOS converter, test mode
.param fout=2.44e9 vlo=0.3
.csparam fout={fout}
.csparam vdd={vdd}

* supplies and bias
Vddpre vdd_pre 0 {vdd}
Vddc2c vdd_c2c 0 {vdd}
Vtest_en test_en 0 {vdd}
Ipre 0 ib_pre 50u
Ic2c 0 ib_c2c 50u

* LO from the divider's follower, 0.7 V common mode
Vlop lo_p 0 dc 0.7 ac 0.5 sin(0.7 {vlo/4} {fout})
Vlon lo_n 0 dc 0.7 ac 0.5 180 sin(0.7 {-vlo/4} {fout})
Rlop lo_p in_p 100
Rlon lo_n in_n 100

* the Q input, not selected, at the same common mode
Vloq loq 0 0.7
Rloqp loq inq_p 100
Rloqn loq inq_n 100

Xpre vdd_pre 0 in_p in_n inq_p inq_n 0 ib_pre pre_p pre_n prescaler
Xc2c vdd_c2c 0 pre_p pre_n ib_c2c test_en pre_clk cml2cmos
Cload pre_clk 0 10f

.control
set num_threads=1
tran 2p 100n 0 5p

* pre_clk frequency over the last 50 ns
let threshold = vdd/2
meas tran t_first when v(pre_clk)=$&threshold rise=1 from=50n
meas tran t_last when v(pre_clk)=$&threshold rise=last from=50n
let above = v(pre_clk) gt threshold
let n = length(above)
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let late = time[1,n-1] ge 50n
let counted = rising*late
let edges = mean(counted)*length(counted)
let pre_freq_mhz = (edges-1)/(t_last-t_first)/1e6
let ratio = fout/(pre_freq_mhz*1e6)
print pre_freq_mhz ratio edges

* duty cycle and supply currents over the same window
let high = above*(time ge t_first)*(time le t_last)
meas tran high_time integ high from=t_first to=t_last
let duty_pct = 100*high_time/(t_last-t_first)
meas tran i_pre avg i(vddpre) from=t_first to=t_last
meas tran i_c2c avg i(vddc2c) from=t_first to=t_last
let i_test_ma = -i_pre*1e3
let i_c2c_ma = -i_c2c*1e3
print duty_pct i_test_ma i_c2c_ma

* LO load at fout, one side, differential drive
ac lin 1 $&fout $&fout
let lo_y = -i(vlop)/v(in_p)
let lo_cin_ff = imag(lo_y)/(2*pi*frequency)*1e15
let lo_rin_kohm = 1e-3/real(lo_y)
print lo_cin_ff lo_rin_kohm

* normal mode: bias off, test_en low
alter ipre dc=0
alter ic2c dc=0
alter vtest_en dc=0
op
let i_off_ua = -(i(vddpre)+i(vddc2c))*1e6
let pre_clk_off_mv = v(pre_clk)*1e3
print i_off_ua pre_clk_off_mv
.endc
.end
