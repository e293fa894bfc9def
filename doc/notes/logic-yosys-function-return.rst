Test logic: Gray decoder rejected by Yosys
==========================================

The first ``rivdiv_test`` decoded the Gray-coded count in a function with a
local variable and a ``return`` statement. Icarus and Verilator accepted it,
but Yosys stopped with a syntax error at the local declaration, so the block
could not be synthesised.

We replaced the function with a generate loop in which each binary bit is the
XOR of the Gray bits from that position up (``^sample[15:i]``). All three
tools read it, and the bench gives the same results.
