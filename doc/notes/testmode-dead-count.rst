Test mode with no input judged only the pass flag
=================================================

test_dead_divider asks that pass stays low in test mode with no VCO input.
On a copy with the prescaler's deliberate offset removed, the prescaler free
ran and testmode at tt counted 10 with pass 0, because 10 lies outside 6 plus
or minus 1. A free-running test path would therefore meet the row whenever
its rate is far from the expected count.

The own row test_dead_count now also asks that the count is 0, on the same
runs, and the benches kick the prescaler's latches before the window so that
a prescaler that does not return to rest is seen.
