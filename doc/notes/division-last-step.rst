A receive run failed on its last step
=====================================

In the CI run of 7af5d78 the forced-start bench (iq_restart) at ss_cold
ended with ngspice's "Timestep too small; time = 8e-08, timestep = 1e-23"
at its stop time, so the three iq_restart rows had no value there. The same
deck had passed in the run before, whose clone had extracted the core with
its capacitors in another order.

The division benches step at their 8 ps cap all through, and 80 ns is a
whole number of steps. Round-off left the last time point 1e-23 s short of
the stop, and ngspice cannot converge a step of that size. Which runs hit
it depends on the last bits of the sums, which the netlist's order moves.

Every division bench (divide, divide_iq, iq_restart, iq_start and the
model's open loop) now stops half a step past its nominal end, which
leaves a last step of about 4 ps. The failed deck from that CI run, with
only its stop time changed, finishes with the same restart count and
iq_lag. The figures are read over the same windows as before.
