rivdiv loop opened at fb, driven at fout, 3 fout or 5 fout, out loaded by a second core's fb
.include $ROOT/benches/drive.spice

* Loop drive at fb, peak differential, locked to the VCO. fb_harmonic 1
* drives at fout = fin/2, 3 and 5 at 3 fout and 5 fout. The start of the loop
* is small-signal at fb, so the default keeps out linear in the drive.
.param vfb = 0.01
.param fb_harmonic = 1
.param fb_phase = 0

* The drive may grow as exp(growth t) and is vfb at growth_time. ngspice's
* damping factor takes the negative growth.
.param growth = 0
.param growth_time = 0
VFBP fb_p 0 sin(0.5 {vfb/2*exp(-growth*growth_time)} {fb_harmonic*fin/2} 0 {-growth} {fb_phase})
VFBN fb_n 0 sin(0.5 {-vfb/2*exp(-growth*growth_time)} {fb_harmonic*fin/2} 0 {-growth} {fb_phase})
VTEST test_en 0 0
CPRE pre_clk 0 10f

* rivdiv with its loop opened: the core takes fb from the drive, and a
* second core's fb holds the out load that the loop return puts there
XBIAS vdd 0 trim0 trim1 trim2 test_en iq_en iq_en ib_buf ib_mix ib_mixp ib_tia ib_tiap ib_fol ib_pre ib_c2c vgm
+ ib_bufq ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq ib_det bias
XBUF vdd 0 in_p in_n ib_buf vgm lo_p lo_n input_buffer
XCORE vdd 0 lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol fb_p fb_n out_p out_n tia_p tia_n tia_p tia_n cpl_p cpl_n core
XPRE vdd 0 out_p out_n dout_p dout_n iq_en ib_pre pre_p pre_n prescaler
XC2C vdd 0 pre_p pre_n ib_c2c test_en pre_clk cml2cmos
CWVGM vgm 0 20f
CWLOP lo_p 0 15f
CWLON lo_n 0 15f

* the dummy core has its own bias mirrors and a quiet, balanced quad
XBIASD vdd 0 trim0 trim1 trim2 test_en iq_en iq_en dib_buf dib_mix dib_mixp dib_tia dib_tiap dib_fol dib_pre dib_c2c dvgm
+ dib_bufq dib_mixq dib_mixpq dib_tiaq dib_tiapq dib_folq dib_det bias
VLOD dlo 0 1.55
XDUMMY vdd 0 dlo dlo dvgm dib_mix dib_mixp dib_tia dib_tiap dib_fol out_p out_n dout_p dout_n dtia_p dtia_n dtia_p dtia_n dcpl_p dcpl_n core
RDUMMYP dib_buf 0 10k
RDUMMYN dib_pre 0 10k
RDUMMYC dib_c2c 0 10k

* The dummy core stands in for the Q core as well: the couplings join the
* two cores, and the detector sits on both outputs, off as in transmit.
XCPLQ 0 out_p out_n dcpl_p dcpl_n coupling
XCPLI 0 dout_p dout_n cpl_n cpl_p coupling
XDET vdd 0 out_p out_n dout_p dout_n ib_det iq_en dlag q_on iq_detect

* the seed is not wanted here
.param seed = 0

* 4 ps steps, as in the divide bench
.param tstop = 12n
.tran 4p {tstop}
.save v(fb_p) v(fb_n) v(out_p) v(out_n)

.control
run
let fb_diff = v(fb_p) - v(fb_n)
let out_diff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata open_loop.dat fb_diff out_diff
.endc
.end
