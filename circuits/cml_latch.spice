* Static CML D latch, transparent while ck_p is high
.subckt cml_latch vdd vss d_p d_n ck_p ck_n q_p q_n vbn wd=6 wl=14 wc=6 units=6 lr=6.5

* loads
Xrp vdd q_p vss sky130_fd_pr__res_high_po w=1.41 l={lr}  $ swing = tail x (230 ohm/um x lr + 280 ohm)
Xrn vdd q_n vss sky130_fd_pr__res_high_po w=1.41 l={lr}  $ matched to Xrp

* sampling pair
Xmsp q_n d_p st vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}  $ lvt lowers its source so the clock pair keeps some drain voltage
Xmsn q_p d_n st vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}  $ matched to Xmsp

* regenerative pair
Xmlp q_n q_p sl vss sky130_fd_pr__nfet_01v8_lvt w={wl} l=0.15 ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}  $ over twice the sampling pair, holds a state on a weak clock
Xmln q_p q_n sl vss sky130_fd_pr__nfet_01v8_lvt w={wl} l=0.15 ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}  $ matched to Xmlp

* clock pair
Xmcp st ck_p tail vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}  $ standard Vt, a little more drain room under the lvt pairs
Xmcn sl ck_n tail vss sky130_fd_pr__nfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}  $ matched to Xmcp

* tail, 50 uA a unit
Xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w={8*units} l=0.5 ad={units*2.32} as={units*2.32} pd={16*units+0.58} ps={16*units+0.58}  $ copies of the 8 um bias diode

* wiring
Cwqp q_p vss 3f
Cwqn q_n vss 3f
Cwst st vss 1f
Cwsl sl vss 1f
Cwtail tail vss 1f
.ends cml_latch
