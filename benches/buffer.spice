rivdiv input buffer loaded by the mixer quad, gain and quad-gate drive
.include $ROOT/benches/drive.spice

xdut vdd 0 in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv
VTEST test_en 0 0
CPRE pre_clk 0 10f

.control
* gain from the source to the quad gates, with the divider loop idle
ac dec 20 1e8 2e10
let lo_gain = mag(v(xdut.lo_p) - v(xdut.lo_n))
meas ac gain_dc find lo_gain at=1e8
meas ac gain_5ghz find lo_gain at=5.06e9
let gain_3db = gain_dc/sqrt(2)
meas ac pole_hz when lo_gain=gain_3db fall=1
let pole_ghz = pole_hz/1e9
echo "gain_dc = $&gain_dc"
echo "gain_5ghz = $&gain_5ghz"
echo "pole_ghz = $&pole_ghz"

* quad-gate drive at 120 mV from the source
tran 2p 10n
let lo_diff = v(xdut.lo_p) - v(xdut.lo_n)
meas tran lo_pp pp lo_diff from=7n to=10n
let lo_pp_mv = lo_pp*1000
echo "lo_pp_mv = $&lo_pp_mv"
.endc

.param vin = 0.12
.param fin = 5.06e9
.end
