* rivdiv: regenerative divide-by-two, its Q loop for receive and its test path
.subckt rivdiv vdd vss in_p in_n out_p out_n outq_p outq_n trim0 trim1 trim2 test_en iq_en pre_clk iq_lag

XBIAS vdd vss trim0 trim1 trim2 test_en iq_en q_on ib_buf ib_mix ib_mixp ib_tia ib_tiap ib_fol ib_pre ib_c2c vgm
+ ib_bufq ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq ib_det bias

* I loop, fb joined to out and rf to tia
XBUF vdd vss in_p in_n ib_buf vgm lo_p lo_n input_buffer
XCORE vdd vss lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol out_p out_n out_p out_n tia_p tia_n tia_p tia_n
+ cpl_p cpl_n core

* Q loop on the LO crossed. Its buffer's gates stay on the VCO in both
* modes, so the VCO's load does not change with iq_en.
XBUFQ vdd vss in_p in_n ib_bufq vgm loq_p loq_n input_buffer
XCOREQ vdd vss loq_n loq_p vgm ib_mixq ib_mixpq ib_tiaq ib_tiapq ib_folq outq_p outq_n outq_p outq_n tiaq_p tiaq_n
+ tiaq_p tiaq_n cplq_p cplq_n core

* coupling, I into Q straight and Q into I crossed
XCPLQ vss out_p out_n cplq_p cplq_n coupling
XCPLI vss outq_p outq_n cpl_n cpl_p coupling

* quadrature sign and Q restart
XDET vdd vss out_p out_n outq_p outq_n ib_det iq_en iq_lag q_on iq_detect

* test path
XPRE vdd vss out_p out_n outq_p outq_n iq_en ib_pre pre_p pre_n prescaler
XC2C vdd vss pre_p pre_n ib_c2c test_en pre_clk cml2cmos

* bias and LO routing
CWVGM vgm vss 30f
CWLOP lo_p vss 15f
CWLON lo_n vss 15f
CWLOQP loq_p vss 15f
CWLOQN loq_n vss 15f
.ends rivdiv
