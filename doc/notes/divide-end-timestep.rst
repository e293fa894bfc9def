Divide runs failed on their last time point
===========================================

With the bias block in place of ideal bias currents, every divide run at tt
ended with ngspice's "timestep too small" at its stop time, on an internal
body node of a mirror device. The record and the measures were complete, but
ngspice counts the run as failed and so does signoff. Moving the stop time,
a maximum step and Gear integration did not help.

The body nodes carry currents far below ngspice's default current tolerance
of 1 pA, and the last step onto the stop time could not converge there.
The project sets abstol to 1 nA for every run (the [spice] options of
signoff/rivdiv.toml), which is still far below any current in the circuit,
and the runs now finish.
