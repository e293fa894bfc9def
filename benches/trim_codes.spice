* Placeholder trim codes, code 3 at every corner, until make trim writes this file from the trim search
* trim_code is picked by corner_index (tt 0, ss_cold 1, ss_hot 2, ff_cold 3)
.param trim_code_tt=3 trim_code_ss_cold=3 trim_code_ss_hot=3 trim_code_ff_cold=3
