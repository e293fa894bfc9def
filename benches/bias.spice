* bias block testbench: supply ramp, every output into its receiving load

.param code=3 test_en=0 ramp=1u hold=2u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.csparam ramp={ramp}
.csparam hold={hold}

* Supply ramp
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd 0.5

* Control inputs follow the supply
Etrim0 trim0_drive 0 vdd 0 {bit0}
Etrim1 trim1_drive 0 vdd 0 {bit1}
Etrim2 trim2_drive 0 vdd 0 {bit2}
Etest test_drive 0 vdd 0 {test_en}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtest test_drive test_en 1k
Viq_off iq_off 0 0

Xdut vdd 0 trim0 trim1 trim2 test_en iq_off iq_off ib_buf ib_mix ib_mixp ib_tia ib_tiap ib_fol ib_pre ib_c2c vgm
+ ib_bufq ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq ib_det bias

* Source outputs into diode NMOS loads
Vmeter_buf ib_buf load_buf 0
Vmeter_mix ib_mix load_mix 0
Vmeter_tia ib_tia load_tia 0
Vmeter_fol ib_fol load_fol 0
Vmeter_pre ib_pre load_pre 0
Vmeter_c2c ib_c2c load_c2c 0
Xload_buf load_buf load_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_mix load_mix load_mix 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_tia load_tia load_tia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_fol load_fol load_fol 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pre load_pre load_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_c2c load_c2c load_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sink outputs from diode PMOS loads
Vmeter_mixp load_mixp ib_mixp 0
Vmeter_tiap load_tiap ib_tiap 0
Xload_mixp load_mixp load_mixp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_tiap load_tiap load_tiap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vgm into 20 kohm and 200 fF
Xload_vgm_r vgm vgm_gate 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
Xload_vgm_c vgm_gate 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.tran 2n {ramp+hold+1u}

.control
set num_threads=1

* iref and the start-up current are read from devices by name, so this bench runs on the schematic only.
save all @m.xdut.xcore_n1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart_inject.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart_up.msky130_fd_pr__pfet_01v8[id]
run

* Figures in their units
let iref_trace = @m.xdut.xcore_n1.msky130_fd_pr__nfet_01v8[id] * 1e6
let buf_trace = i(vmeter_buf) * 1e6
let mix_trace = i(vmeter_mix) * 1e6
let mixp_trace = i(vmeter_mixp) * 1e6
let tia_trace = i(vmeter_tia) * 1e6
let tiap_trace = i(vmeter_tiap) * 1e6
let fol_trace = i(vmeter_fol) * 1e6
let pre_trace = i(vmeter_pre) * 1e6
let c2c_trace = i(vmeter_c2c) * 1e6
* Start-up injector plus its sense pull-up
let startup_trace = (abs(@m.xdut.xstart_inject.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xstart_up.msky130_fd_pr__pfet_01v8[id])) * 1e6

* Block supply current less the output currents
let outputs_trace = i(vmeter_buf) + i(vmeter_mix) + i(vmeter_mixp) + i(vmeter_tia) + i(vmeter_tiap) + i(vmeter_fol) + i(vmeter_pre) + i(vmeter_c2c)
let own_trace = (-i(vsupply) - outputs_trace) * 1e3

let when = ramp + hold
meas tran iref_ua find iref_trace at=$&when
meas tran i_buf_ua find buf_trace at=$&when
meas tran i_mix_ua find mix_trace at=$&when
meas tran i_mixp_ua find mixp_trace at=$&when
meas tran i_tia_ua find tia_trace at=$&when
meas tran i_tiap_ua find tiap_trace at=$&when
meas tran i_fol_ua find fol_trace at=$&when
meas tran i_pre_ua find pre_trace at=$&when
meas tran i_c2c_ua find c2c_trace at=$&when
meas tran vgm_v find v(vgm) at=$&when
meas tran i_startup_ua find startup_trace at=$&when
meas tran ibias_ma find own_trace at=$&when

let bias_started = abs(iref_ua - 50) lt 25
echo "bias_started = $&bias_started"
.endc

.end
