* Shared set-up of the rivdiv benches: hierarchy, trim pins, LO load and loop seed
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/rivdiv.spice
.include $ROOT/benches/lo_load.spice
.include $ROOT/benches/trim_codes.spice

* ground name used by the benches
VSS vss 0 0

* recorded trim code of this corner
.param trim_code = {corner_index == 0 ? trim_code_tt : corner_index == 1 ? trim_code_ss_cold : corner_index == 2 ? trim_code_ss_hot : trim_code_ff_cold}
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4)}
VTRIM0 trim0_src 0 {vdd*trim_bit0}
VTRIM1 trim1_src 0 {vdd*trim_bit1}
VTRIM2 trim2_src 0 {vdd*trim_bit2}
RTRIM0 trim0_src trim0 1k
RTRIM1 trim1_src trim1 1k
RTRIM2 trim2_src trim2 1k

* LO buffer replicas on their own supply, so the divider's current is read alone
VLOAD vdd_load 0 {vdd}
XLOAD vdd_load 0 out_p out_n lo_load
XLOADQ vdd_load 0 outq_p outq_n lo_load

* Receive-mode pin from a CMOS driver: iq_start is its level at the start,
* iq_mode its level from iq_time on. Transmit benches leave both at 0.
.param iq_start = 0
.param iq_mode = 0
.param iq_time = 1n
VIQ iq_en_src 0 pwl(0 {vdd*iq_start} {iq_time} {vdd*iq_start} {iq_time + 50p} {vdd*iq_mode})
RIQ iq_en_src iq_en 1k
CIQLAG iq_lag 0 10f

* Loop seed. ngspice devices are silent in transient and the schematic is
* symmetric, so every division bench gives the loop the same small
* differential disturbance instead of round-off: 1 ns of pseudo-random
* current, up to 20 uA (a few mV), from seed_time on. The divided mode grows
* only from the part of the seed in phase with the input; a single kick can
* have almost none of it at some frequency, a pseudo-random wave cannot.
* Each bench sets seed_time.
.param seed = 20u
.include $ROOT/benches/seed.spice
BSEEDP 0 out_p i = {seed}*v(seed_wave)
BSEEDN 0 out_n i = {-seed}*v(seed_wave)

* The Q loop gets no seed of its own unless a bench sets seed_q, since it
* normally grows from the I output through the coupling.
.param seed_q = 0
.param seed_q_time = 0.5n
BSEEDQP 0 outq_p i = {seed_q}*v(seedq_wave)
BSEEDQN 0 outq_n i = {-seed_q}*v(seedq_wave)
