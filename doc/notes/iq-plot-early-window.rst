The I/Q plot's title read the wrong window
==========================================

After divide_iq moved iq_en to 10 ns, ``make iq-plot`` titled its figure
"Q lags by 149.51 deg" under waveforms that showed about 90 degrees.
tools/iq_plot.py measured the phase over the divide bench's default window
(from 8 ns), where Q had not started yet, while the bench's own post reads
the last 32 output periods. With iq_en at 1 ns the error had been small
enough to pass unnoticed.

The plot now measures over the last 32 periods, as the bench does, and
reads 89.67 degrees at tt, 4.88 GHz, 200 mV.
