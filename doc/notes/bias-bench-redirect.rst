Bias bench printed no bias_started
==================================

The first bench computed the start flag with
``let bias_started = abs(iref_ua - 50) < 25`` in its ``.control`` block.
ngspice takes ``<`` on a control line as input redirection, so the line failed
with "25: No such file or directory" and the figure was never printed.

The comparison is now written with ``lt``, which ngspice reads as an operator.
