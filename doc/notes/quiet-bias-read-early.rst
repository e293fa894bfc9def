Quiet bench read the bias at ss_cold before it settled
======================================================

The quiet bench read vgm and the supply current over 1.9 to 2 us, with the
supply ramped over the first microsecond. Since the receive mode was added,
the reference at ss_cold leaves its zero-current state only about 0.57 us
after the ramp (the supply current passes 2 mA at 1.57 us), and vgm comes
within 0.1 mV of its final level at 2.30 us. At ss_cold the bench therefore
printed 1.038 V and 7.832 mA, against 1.061 V and 7.893 mA once settled. The
start flag read 1 either way, because its thresholds (0.7 V and 2 mA) are far
from both.

The other corners start about 0.1 us after the ramp and are within 0.1 mV by
1.66 us (ff_cold), 1.77 us (tt) and 1.98 us (ss_hot).

The seed kick now comes at 3 us and the bias is read over 2.9 to 3 us, 0.7 us
after the slowest corner has settled. The longer wait costs almost nothing,
because the bench no longer holds a 50 ps step over the start-up
(runs/bench_time.md). The start-up fault is still read well before the
reference could start through leakage (bias-startup-leakage.rst).

The settling times are from scratch copies of the quiet run decks with the
kick moved to 4 us, on the extracted core with the bias block from its
schematic.
