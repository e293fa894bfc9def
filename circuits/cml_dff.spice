* CML master-slave flip-flop, takes d on the rising edge of ck_p
.subckt cml_dff vdd vss d_p d_n ck_p ck_n q_p q_n vbn wd=6 wl=14 wc=6 units=6 lr=6.5
Xmaster vdd vss d_p d_n ck_p ck_n m_p m_n vbn cml_latch wd={wd} wl={wl} wc={wc} units={units} lr={lr}
Xslave vdd vss m_p m_n ck_n ck_p q_p q_n vbn cml_latch wd={wd} wl={wl} wc={wc} units={units} lr={lr}
.ends cml_dff
