A crossing at the end of the divide window was lost
===================================================

With the division benches' step at 8 ps, the receive divide bench at tt,
4.70 GHz read Q as not dividing, although its phasor was steady, its swing
875 mV and its period error 0.015%. tools/divides.py had found 31 rising
crossings of Q in the last 32 output periods instead of 32.

The crossing search stopped at the window's last record point, so a
crossing between that point and the next one was never interpolated. A
crossing falls in that gap about once in a hundred windows at 4 ps and
twice as often at 8 ps, and here it did once the receive record grew from
60 to 69 ns. The window of
``--last`` also ended only 1% of an output period before the record did,
so there was often no next point at all.

The search now runs one period past the window and keeps the crossings that
fall inside it, and the ``--last`` window ends a tenth of an output period
before the record. Two tests cover it: a crossing 2 ps before the window's
end between two 8 ps points, and the receive measurement at every record end
over one output period.
