* Supply and VCO drive of the division benches
.include $ROOT/benches/setup.spice

VDD vdd 0 {vdd}

* seed at the start of the record
.param seed_time = 0.5n

* 50 ohm differential VCO source, vin peak differential at the source
.param vin = 0.2
.param fin = 4.88e9

* Step cap of the division benches: 8 ps, and at least 25 steps an input
* period above 5 GHz (runs/timestep.md). Each bench stops half a step past
* its nominal end, because a stop time on the step grid can leave a last step
* of round-off size, on which ngspice fails (doc/notes/division-last-step.rst).
.param step_max = {min(8e-12, 1/(25*fin))}
VINP vcop 0 dc 0.9 ac 0.5 sin(0.9 {vin/2} {fin})
VINN vcon 0 dc 0.9 ac 0.5 180 sin(0.9 {-vin/2} {fin})
RINP vcop in_p 50
RINN vcon in_n 50
