Test logic: previous result read after a new start
==================================================

In the first bench run, windows after the first reported the previous
window's count. The bench raised ``start`` and then waited for ``done``. But
``done`` is only cleared on the third ``clk_ref`` edge after ``start`` rises,
because ``start`` passes through a two-stage synchroniser and an edge
detector. Until then ``done`` is still high from the previous window, so the
bench took the old count at once.

The logic is right, and the tester must work the same way as the bench now
does: wait for ``done`` to fall after raising ``start`` (at most four
reference periods), then wait for it to rise. The bench also checks that
``count`` and ``pass`` are cleared at the moment ``done`` falls.
