* rivdiv: regenerative divide-by-two with its test prescaler
.subckt rivdiv vdd vss in_p in_n out_p out_n trim0 trim1 trim2 test_en pre_clk

XBIAS vdd vss trim0 trim1 trim2 test_en ib_buf ib_mix ib_mixp ib_tia ib_tiap ib_fol ib_pre ib_c2c vgm bias
XBUF vdd vss in_p in_n ib_buf vgm lo_p lo_n input_buffer

* both loops closed here, fb joined to out and rf to tia
XCORE vdd vss lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol out_p out_n out_p out_n tia_p tia_n tia_p tia_n core

* test path
XPRE vdd vss out_p out_n ib_pre pre_p pre_n prescaler
XC2C vdd vss pre_p pre_n ib_c2c test_en pre_clk cml2cmos

* bias and LO routing
CWVGM vgm vss 20f
CWLOP lo_p vss 15f
CWLON lo_n vss 15f
.ends rivdiv
