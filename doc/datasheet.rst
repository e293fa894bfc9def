rivdiv: 2.4 GHz LO divide-by-two
=================================

rivdiv takes the 4.80 to 4.96 GHz VCO of the 2.4 GHz radio and gives the
quadrature mixers' LO buffer a half-rate LO, on SKY130 at 1.8 V. It is a
regenerative (Miller) divider: the VCO switches the quad of a Gilbert mixer,
and the mixer's own output, through a shunt-feedback TIA and two source
followers, drives its transconductance pair. The loop only has gain while
the VCO runs, so with no VCO the output stays still. A test path divides the
LO by a further 16 and counts it against a 50 MHz tester reference, so a
production tester can see that the divider works without a microwave probe.

.. image:: layout_core.png
   :width: 600
   :alt: Layout of the drawn core

The core (mixer, TIA, followers and the loop return) is drawn in Magic and
shown above. The input buffer, the bias block and the test path are
simulated from their schematics.

Pins
----

============= ===== ==========================================================
Pin           Dir   Description
============= ===== ==========================================================
vdd, vss      in    Supply, 1.71 to 1.89 V
in_p, in_n    in    VCO, AC-coupled on chip, 0.9 V common mode from the source
out_p, out_n  out   Half-rate LO into the LO buffer, about 100 fF a side
trim2:0       in    Current trim of the TIA and followers, CMOS levels
test_en       in    High turns the prescaler and converter on
pre_clk       out   fin/32 at CMOS levels while test_en is high, to rivdiv_test
============= ===== ==========================================================

The test logic, ``rivdiv_test`` in sky130_fd_sc_hd, has the ports listed in
rtl/README.rst: the prescaled clock, the tester's reference, reset, start,
a window select, the expected count and its tolerance, and the count, done
and pass outputs.

Operating conditions
--------------------

=============================== ===================================== ===========
Quantity                        Range                                 Note
=============================== ===================================== ===========
Supply                          1.71 to 1.89 V
Temperature                     -40 to 85 C
VCO frequency                   4.80 to 4.96 GHz                      verified 4.70 to 5.06
VCO drive                       120 to 300 mV peak differential       at a 50 ohm source
Output load                     CML LO buffer, about 100 fF a side    AC-coupled
Trim                            code 0 to 7, set once at test
=============================== ===================================== ===========

Every figure in this sheet is at the trim code recorded for its corner (see
Trim). The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, high
resistance and capacitance), ss_hot (1.71 V, 85 C, high) and ff_cold
(1.89 V, -40 C, low).

Trim
----

The trim code sets the TIA tail to 8 + code and the follower tails to 6 +
code units of the bias block. A higher code gives more loop gain and more
current. At test, the code is stepped up from 0 at 4.70 and 5.06 GHz with a
90 mV drive, which is below the sensitivity limit, and the lowest code that
divides at both is kept. ``make trim`` runs the same search on the whole
extracted circuit at each corner and writes benches/trim_codes.spice. The
recorded codes are 0 at tt, ss_cold and ff_cold and 5 at ss_hot
(runs/trim.csv).

Production test
---------------

With test_en high the prescaler divides the LO by 16, so pre_clk runs at
fin/32. The test path's bias settles within 30 ns of test_en at every corner
(runs/prescaler_bias.txt), so the tester may give ``start`` its rising edge
right after test_en. The window opens on the third clk_ref edge after it,
which is after the bias has settled, and lasts N reference periods. ``done``
rises N + 2 periods after the window opens. The count is then valid, and
``pass`` is high when it is within ``tolerance`` of ``expected``. In the
testmode bench test_en rises at 1 ns and start at 3 ns, the window runs from
45 to 85 ns, and done rises near 125 ns.

The expected count is fin x N x 20 ns / 32:

========== ============ ======================= =================
window_sel Window       Expected at 4.88 GHz    Suggested tolerance
========== ============ ======================= =================
0          2 periods    6.1                     1
1          64 periods   195.2                   2
2          1024 periods 3123.2                  8
3          16384 periods 49971.2                100
========== ============ ======================= =================

The two-period window is the one simulated with the transistors (test_count
and test_pass below, expected 6, tolerance 1). The counter counts rising
edges, so a window catches the whole number of pre_clk periods or one more,
and a tolerance of 1 covers it. The longer windows are exercised on the
logic's own testbench (rtl/tb_rivdiv_test.sv). Their tolerance must cover
the VCO's frequency error and the reference's.

Results
-------

RESULTS_TABLE

Curves
------

CURVES

Design notes
------------

The division condition is set by the complex loop gain at fout and 3 fout
together. The mixer turns a tone at fout into the conjugate at fout and a
tone at 3 fout, and the 3 fout tone comes round the loop and mixes back
onto fout. With g1 the gain from fout to fout, and g13 and g31 the paths
through 3 fout, the divided mode grows where |g1| > |1 - g13 g31|, and the
LO phase cancels in g13 g31. model/loop.py keeps 5 fout as well where the
3 fout tone's own loop is strong. The divide bench starts from a small seed
and needs 100 mV of swing when its window opens at 8 ns, so the model asks
for growth at that rate and not for a bare margin above 1.

The design review, with every finding, its failing case and the run that
covers it, is in design_review.rst, and the failures met during the design
are in notes/.
