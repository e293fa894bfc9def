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

* rivdiv with its loop opened: the core takes fb from the drive, and a
* second core's fb holds the out load that the loop return puts there
XBIAS vdd 0 trim0 trim1 trim2 test_en iq_en iq_en ib_buf bias_mix bias_mixp bias_tia bias_tiap bias_fol ib_pre ib_c2c vgm
+ ib_bufq ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq ib_det bias
XBUF vdd 0 in_p in_n ib_buf vgm lo_p lo_n input_buffer
XCORE vdd 0 lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol fb_p fb_n out_p out_n tia_p tia_n tia_p tia_n cpl_p cpl_n core
XPRE vdd 0 out_p out_n dout_p dout_n iq_en ib_pre pre_p pre_n prescaler
CWVGM vgm 0 20f
CWLOP lo_p 0 15f
CWLON lo_n 0 15f

* The converter is off and loads neither output, so it is left out and its
* bias line gets a resistor.
RC2C ib_c2c 0 10k

* core bias lines through current sensors
VSMIX bias_mix ib_mix 0
VSMIXP ib_mixp bias_mixp 0
VSTIA bias_tia ib_tia 0
VSTIAP ib_tiap bias_tiap 0
VSFOL bias_fol ib_fol 0

* The dummy core takes copies of the core's bias currents and shares vgm, as
* the Q core does, with a quiet, balanced quad. Copies in place of a second
* bias block save a third of the run time.
FDMIX vdd dib_mix VSMIX 1
FDMIXP dib_mixp 0 VSMIXP 1
FDTIA vdd dib_tia VSTIA 1
FDTIAP dib_tiap 0 VSTIAP 1
FDFOL vdd dib_fol VSFOL 1
VLOD dlo 0 1.55
XDUMMY vdd 0 dlo dlo vgm dib_mix dib_mixp dib_tia dib_tiap dib_fol out_p out_n dout_p dout_n dtia_p dtia_n dtia_p dtia_n dcpl_p dcpl_n core

* The dummy core stands in for the Q core as well: the couplings join the
* two cores, and the detector sits on both outputs, off as in transmit.
XCPLQ 0 out_p out_n dcpl_p dcpl_n coupling
XCPLI 0 dout_p dout_n cpl_n cpl_p coupling
XDET vdd 0 out_p out_n dout_p dout_n ib_det iq_en dlag q_on iq_detect

* the seed is not wanted here
.param seed = 0

* steps as in the divide bench
.param tstop = 12n
.tran {step_max} {tstop + step_max/2}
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
