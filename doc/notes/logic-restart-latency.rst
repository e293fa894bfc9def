Test logic: restart takes two more periods
==========================================

The bench first allowed N + 6 reference periods from ``start`` to ``done``
for a window of N periods. That failed when ``start`` rose again during a
window. The bench does this on purpose, and also did it by accident after a
reset that was released with ``start`` still high, since that starts a
window.

A start from idle opens the window at once, because the ``clk_pre`` domain
was already cleared after the previous result. A restart must first clear
the ``clk_pre`` domain (CLEAR) and let its reset synchroniser release (ARM),
so ``done`` comes N + 7 periods after ``start`` instead of N + 5. This is
intended. The bench now allows N + 8 periods for any window, and it still
requires N + 5 for a start from idle.
