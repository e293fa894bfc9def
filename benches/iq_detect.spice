iq_detect: quadrature sign reading and Q restarts from sine outputs
.include $ROOT/benches/lo_load.spice
.csparam vdd={vdd}

* case: 1 Q lags by 90 degrees, 2 Q leads, 3 no Q (held at its DC level),
* 4 Q lags with phase_error more, 5 Q leads until t_switch and lags after,
* 6 Q grows lagging from iq_en (the other cases run Q throughout), 7 neither
* I nor Q (both held at their DC level, the receive mode with no VCO)
.param case = 1
.param fout = 2.44e9
.param cm = 0.55
.param vpp = 0.3
.param phase_error = 20
.param t_en = 5n
.param t_switch = 70n
.param t_stop = 120n
.csparam t_en = {t_en}
.csparam t_stop = {t_stop}

VDD vdd 0 {vdd}
VSS vss 0 0

* Q phase against I in radians, before and after t_switch, and the start of
* its growth (long before the run unless Q grows from iq_en)
.param degree = {3.14159265358979/180}
.param q_lag = {-degree*(case == 4 ? 90 + phase_error : 90)}
.param q_early = {case == 2 || case == 5 ? 90*degree : q_lag}
.param q_late = {case == 2 ? 90*degree : q_lag}
.param i_amp = {case == 7 ? 0 : vpp/4}
.param q_amp = {case == 3 || case == 7 ? 0 : vpp/4}
.param t_grow = {case == 6 ? t_en : -1u}

* I and Q outputs, each side through 50 ohm as the followers give them
VIP i_src_p 0 dc {cm} sin({cm} {i_amp} {fout})
VIN i_src_n 0 dc {cm} sin({cm} {-i_amp} {fout})
BQP q_src_p 0 v = {cm} + {q_amp}*(time < {t_grow} ? 0 : 1 - exp(({t_grow} - time)/2n))*sin(2*pi*{fout}*time + (time < {t_switch} ? {q_early} : {q_late}))
BQN q_src_n 0 v = {cm} - {q_amp}*(time < {t_grow} ? 0 : 1 - exp(({t_grow} - time)/2n))*sin(2*pi*{fout}*time + (time < {t_switch} ? {q_early} : {q_late}))
RIP i_src_p i_p 50
RIN i_src_n i_n 50
RQP q_src_p q_p 50
RQN q_src_n q_n 50

* LO buffer replicas, each on its own supply
VLOADI vdd_load_i 0 {vdd}
VLOADQ vdd_load_q 0 {vdd}
XLOADI vdd_load_i 0 i_p i_n lo_load
XLOADQ vdd_load_q 0 q_p q_n lo_load

* iq_en from the radio's logic, and ib_det from a cascoded mirror that is on
* with it: 50 uA, 2 Mohm and 10 fF, on its own supply
VEN en_src 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
REN en_src iq_en 1k
VBIAS vdd_bias 0 {vdd}
BDET vdd_bias ib_det i = v(iq_en)/{vdd}*(50u + (v(vdd_bias) - v(ib_det))/2meg)
CDET ib_det 0 10f

Xdut vdd vss i_p i_n q_p q_n ib_det iq_en iq_lag q_on iq_detect

* steering switch gates and the tester's line
CQON q_on 0 30f
CLAG iq_lag 0 100f

.save v(i_p) v(i_n) v(q_p) v(q_n) v(q_on) v(iq_lag) v(iq_en) v(xdut.x) v(xdut.timer) v(xdut.blank) i(VDD)

.control
set num_threads=1
tran 5p $&t_stop 0 10p

let threshold = vdd/2
let t_look = t_en + 1n
let t_before = t_en - 0.5n
let t_end = t_stop
let t_last = t_stop - 2n

* levels after iq_en
meas tran iq_lag_end avg v(iq_lag) from=$&t_last to=$&t_end
meas tran q_on_end avg v(q_on) from=$&t_last to=$&t_end
meas tran q_on_min min v(q_on) from=$&t_look to=$&t_end
meas tran q_on_max max v(q_on) from=$&t_look to=$&t_end

* restarts: falling edges of q_on after iq_en
let low = v(q_on) lt threshold
let n = length(low)
let after = time[1,n-1] gt t_look
let falling = (low[1,n-1] - low[0,n-2]) gt 0
let counted = falling*after
let restarts = mean(counted)*length(counted)

* first restart's low time, the period to the next and the first look
let first_low_ns = -1
let period_ns = -1
let first_look_ns = -1
if restarts gt 0
  meas tran t_fall1 when v(q_on)=$&threshold fall=1 from=$&t_look
  meas tran t_rise1 when v(q_on)=$&threshold rise=1 from=t_fall1
  let first_low_ns = (t_rise1 - t_fall1)*1e9
  let first_look_ns = (t_fall1 - t_en)*1e9
end
if restarts gt 1
  meas tran t_fall2 when v(q_on)=$&threshold fall=2 from=$&t_look
  let period_ns = (t_fall2 - t_fall1)*1e9
end

* supply current with iq_en low and high, ib_det apart
meas tran i_off avg i(VDD) from=1n to=$&t_before
meas tran i_on avg i(VDD) from=$&t_look to=$&t_end
let i_off_ua = -i_off*1e6
let i_on_ma = -i_on*1e3

echo "iq_lag_end = $&iq_lag_end"
echo "q_on_end = $&q_on_end"
echo "q_on_min = $&q_on_min"
echo "q_on_max = $&q_on_max"
echo "restarts = $&restarts"
echo "first_low_ns = $&first_low_ns"
echo "period_ns = $&period_ns"
echo "first_look_ns = $&first_look_ns"
echo "i_on_ma = $&i_on_ma"
echo "i_off_ua = $&i_off_ua"
wrdata iq_detect.dat v(q_on) v(iq_lag) v(xdut.x) v(xdut.timer) v(xdut.blank)
.endc
.end
