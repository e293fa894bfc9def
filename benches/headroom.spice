rivdiv operating point, node levels and saturation margins
.include $ROOT/benches/drive.spice

xdut vdd 0 in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag rivdiv
VTEST test_en 0 0
CPRE pre_clk 0 10f

.control
op
echo "lo_cm_v = $&v(xdut.lo_p)"
echo "mix_tail_v = $&v(xdut.xcore.xmix.tail)"
echo "quad_source_v = $&v(xdut.xcore.xmix.src_p)"
echo "tia_in_v = $&v(xdut.cpl_p)"
echo "tia_out_v = $&v(xdut.tia_p)"
echo "tia_tail_v = $&v(xdut.xcore.xtia.tail)"
echo "out_cm_v = $&v(out_p)"
echo "vgm_v = $&v(xdut.vgm)"
let rf_ua = (v(xdut.tia_p) - v(xdut.cpl_n))/1.48e3*1e6
echo "rf_current_ua = $&rf_ua"

* vds - vdsat of the stacked devices, needs device names (signoff sim --schematic)
let margin_buffer_pair = abs(@m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_buffer_pair_v = $&margin_buffer_pair"
let margin_buffer_tail = abs(@m.xdut.xbuf.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_buffer_tail_v = $&margin_buffer_tail"
let margin_gm_pair = abs(@m.xdut.xcore.xmix.xmg1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmix.xmg1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_gm_pair_v = $&margin_gm_pair"
let margin_mixer_tail = abs(@m.xdut.xcore.xmix.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmix.xmt.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_mixer_tail_v = $&margin_mixer_tail"
let margin_quad = abs(@m.xdut.xcore.xmix.xmq1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmix.xmq1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_quad_v = $&margin_quad"
let margin_mixer_pmos = abs(@m.xdut.xcore.xmix.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmix.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_mixer_pmos_v = $&margin_mixer_pmos"
let margin_tia_pair = abs(@m.xdut.xcore.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_tia_pair_v = $&margin_tia_pair"
let margin_tia_tail = abs(@m.xdut.xcore.xtia.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xtia.xmt.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_tia_tail_v = $&margin_tia_tail"
let margin_tia_pmos = abs(@m.xdut.xcore.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_tia_pmos_v = $&margin_tia_pmos"
let margin_follower = abs(@m.xdut.xcore.xfol.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xfol.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_follower_v = $&margin_follower"
let margin_follower_sink = abs(@m.xdut.xcore.xfol.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xfol.xms1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_follower_sink_v = $&margin_follower_sink"
.endc
.end
