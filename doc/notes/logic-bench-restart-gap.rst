The logic bench missed a restart that kept the old count
========================================================

A planted slip that drops the clk_pre counter's clear when a start edge
arrives in the settle period (tests/faults/restart_keeps_count.patch) passed
the logic bench with 0 failures. The bench's restart loop restarted a window
only from its result onwards, never while the gate was open or the count was
settling. The bench now also restarts in the last open period and in the
settle period, for two- and 64-period windows, and gives 4 failures on the
slip.

The first CI run with the slip planted (fa6c39a) still did not count it as
caught. The bench ended with $fatal on any failure, so signoff saw a bench
that crashed rather than a figure that went from 0 to 4. The logic row now
runs ``make logic-figure``, which passes +figure so the bench prints its
failures and ends normally. ``make test`` runs it without +figure and still
fails on any failure.
