Test mode counted nothing although pre_clk ran
==============================================

The first whole-circuit test-mode run showed pre_clk at 152.5 MHz and done
high at 125 ns, but a count of 0. The bench held rst_n low from time zero
and released it at 1 ns, before the first reference edge at 5 ns.

The co-simulated logic (Verilator through d_cosim) acts on the reset only on
a falling edge of rst_n or on a clock edge while it is low, and it saw
neither, so the registers kept their initial zeros. The state machine then
sat in IDLE with release_q low, which holds the clk_pre domain in reset, and
the window counted no edges. The bench now starts rst_n high and pulses it
low from 0.2 to 1 ns. A tester's reset pulse works the same way.
