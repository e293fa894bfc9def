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

For the receiver a second, identical loop (the Q loop) runs beside the first
(the I loop) with its quad on the LO crossed, and the two are coupled
crosswise, so the Q output settles a quarter period behind the I output. In
transmit mode (iq_en low) the Q loop and its detector are off and the I loop
works as a single divider.

.. image:: layout_core.png
   :width: 600
   :alt: Layout of the drawn core

The core (mixer, TIA, followers and the loop return) is drawn in Magic and
shown above, and both loops simulate that drawn core, extracted. The input
buffers, the coupling networks, the detector, the bias block and the test
path are simulated from their schematics.

Pins
----

============= ===== ==========================================================
Pin           Dir   Description
============= ===== ==========================================================
vdd, vss      in    Supply, 1.71 to 1.89 V
in_p, in_n    in    VCO, AC-coupled on chip, 0.9 V common mode from the source
out_p, out_n  out   Half-rate LO (I) into the LO buffer, about 100 fF a side
outq_p,       out   Q half of the LO in receive mode, 90 degrees behind out, into
outq_n              its own LO buffer, about 100 fF a side
trim2:0       in    Current trim of the TIA and followers, CMOS levels
test_en       in    High turns the prescaler and converter on
iq_en         in    High selects receive mode (Q loop and detector on), CMOS
pre_clk       out   fin/32 at CMOS levels while test_en is high, to rivdiv_test
iq_lag        out   High when Q lags I, valid with iq_en high, CMOS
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
recorded codes are 0 at tt, ss_cold and ff_cold and 4 at ss_hot
(runs/trim.csv), and CI runs the search again at every corner and checks
that it ends on the recorded code (rows trim_search and trim_recorded).

Receive mode
------------

The Q loop is a second input buffer and a second drawn core, with the LO
crossed at its quad. A Miller loop locks with twice its output phase equal
to the LO phase plus its own loop phase, so it has two states half an output
period apart, and crossing the LO moves that pair by a quarter period. Which
of the two Q takes is set by the coupling. A coupling network (a 1.3 kohm poly
resistor behind a 7 x 7 um MIM) feeds each core's output into the other
core's TIA input (pins cpl), straight from I into Q and crossed from Q into
I. H, the path from a TIA-input current to the output, lags by 93 to 136
degrees at fout over the corners, so a resistive coupling favours Q lagging
(runs/coupling.md).

The radio raises iq_en with the VCO running and the I loop locked. The Q
core's tails then come on and Q grows from the current that the running I
output forces through the coupling, lagging I. Once both loops run, Q leading
is a stable state too, so iq_detect watches the sign. It holds two CML
flip-flops crosswise on the two outputs, one clocked by I sampling Q and one
clocked by Q sampling I, so both outputs carry one clock and one data input.
When it reads Q leading, or sees no Q edges, it turns the Q core's tails off
(8 to 18 ns over the corners) and ignores its own reading while Q grows again
from I. iq_lag is high while both flip-flops read Q lagging.

With iq_en low the Q core's tails, its buffer's tail and the detector are
off, and the bias block steers their mirror currents into a dump, so the I
loop's bias lines see no step when the mode changes. The dump costs about
0.3 mA in transmit mode. The Q buffer's gates stay on the VCO in both modes,
so the VCO's load does not change with iq_en. Every load on out is copied on
outq: the LO-buffer replica, the detector's inputs, the coupling and a second
prescaler input stage.

.. image:: iq_waveform.png
   :width: 500
   :alt: I and Q outputs at tt

The I and Q outputs over their last three periods in a receive-mode run at
tt, 4.88 GHz, 200 mV, extracted core (``make iq-plot``, divide_iq).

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

The expected count is fin x N x 20 ns / 32, and the tolerance must cover
one count of quantisation plus the frequency error of the VCO and of the
reference:

========== ============= ==================== ===================
window_sel Window        Expected at 4.88 GHz Counts per 1% of fin
========== ============= ==================== ===================
0          2 periods     6.1                  0.06
1          64 periods    195.2                1.95
2          1024 periods  3123.2               31.2
3          16384 periods 49971.2              499.7
========== ============= ==================== ===================

Receive mode is tested in a second step. With test_en and iq_en both high
the prescaler counts the Q output instead of the I output, so the count
shows that the Q loop divides. The tester runs the same window with the same
expected count, and once that count has passed it reads iq_lag, which must
be high. A die with a dead Q loop fails the count, whatever iq_lag reads.

The two-period window is the one simulated with the transistors (test_count
and test_pass below, expected 6, tolerance 1, and iq_test_count and
iq_test_lag for the Q step). The counter counts rising
edges, so a window catches the whole number of pre_clk periods or one more,
and a tolerance of 1 covers it. The longer windows are exercised on the
logic's own testbench (rtl/tb_rivdiv_test.sv). Their tolerance must cover
the VCO's frequency error and the reference's.

Results
-------

Each figure below is the worst over the four corners unless a corner is
named, at the recorded trim codes. Transistor figures are on the extracted
core (in both loops) with the other blocks from their schematics, from
``signoff run signoff/rivdiv.toml`` in ``.ci/run`` on a clean clone of
61cdc5d (runs/ci.md). Model figures are from the same run where a row reads
them, and from ``make model-record`` (runs/model.md, commit 2a04648)
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 16 22 14 14

   * - Quantity
     - Limit
     - Result
     - Source
     - Row
   * - Division at 4.70, 4.88 and 5.06 GHz, 200 mV
     - divides
     - divides, every corner and all 48 mismatch runs
     - extracted
     - divides, divides_mismatch
   * - Division at the same frequencies, 300 mV
     - divides
     - divides, every corner
     - extracted
     - divides_overdrive
   * - Sensitivity at 4.88 GHz
     - 120 mV
     - 85.7 mV at ss_hot (50.1 to 85.7 mV over the corners)
     - extracted
     - sensitivity
   * - Output swing into the LO buffer, 200 mV
     - 300 mV pp
     - 530.7 mV pp at ss_cold, 5.06 GHz
     - extracted
     - output_swing
   * - Output with no input
     - 20 mV pp
     - 0.0016 mV pp
     - extracted
     - quiet_output, quiet_mismatch
   * - Supply current, tt, test path off
     - 16 mA
     - 11.4 mA
     - extracted
     - supply_current
   * - TIA phase margin
     - 45 deg
     - 101.5 deg
     - extracted
     - tia_stability
   * - Test-mode count at 4.88 GHz, two periods
     - 5 to 7
     - 6 at every corner, pass at every corner
     - extracted, RTL in d_cosim
     - test_count, test_pass
   * - Test mode with no input
     - count 0, pass low
     - count 0, pass 0
     - extracted, RTL in d_cosim
     - test_dead_count, test_dead_divider
   * - Lock band at 200 mV, tt
     - covers 4.70 to 5.06 GHz
     - 3.10 to 7.40 GHz
     - model
     - runs/model.md
   * - Upper lock edge at 200 mV, tt
     - within 5% of the transistors
     - 0.79%
     - model, extracted
     - model_agreement
   * - Margin of the divided mode at 4.70 and 5.06 GHz, 200 mV
     - 1 or more
     - 1.87 at ff_cold, 4.70 GHz
     - model
     - model_band
   * - Margin at 4.88 GHz, 120 mV
     - 1 or more
     - 1.60 at ss_hot
     - model
     - model_sensitivity
   * - Trim search at 4.70 and 5.06 GHz, 90 mV, against the recorded code
     - a code found, the recorded one
     - 0, 0, 4 and 0, as recorded
     - extracted
     - trim_search, trim_recorded
   * - Routed test logic, violations
     - 0
     - 0
     - routed layout
     - flow_violations
   * - Worst setup and hold slack, slow and fast Liberty, 5% derate
     - 0 ns or more
     - 0.153 ns setup, 0.115 ns hold
     - routed layout
     - flow_setup_slack, flow_hold_slack
   * - Division at 4.4 and 5.3 GHz, tt (stretch)
     - divides
     - divides
     - extracted
     - wide_band
   * - Sensitivity at 4.88 GHz (stretch)
     - 80 mV
     - 85.7 mV at ss_hot, missed
     - extracted
     - sensitivity_80mv

Receive mode, iq_en raised at 10 ns with the VCO running and I locked, and
both outputs read over the last 32 output periods of an 80 ns run
(divide_iq), unless
named otherwise:

.. list-table::
   :header-rows: 1
   :widths: 34 16 22 14 14

   * - Quantity
     - Limit
     - Result
     - Source
     - Row
   * - Both outputs divide at 4.70, 4.88 and 5.06 GHz, 200 mV, Q lags
     - divides, lags
     - both divide and Q lags at all 12 points
     - extracted
     - iq_divides, iq_lags
   * - Phase of Q against I, less 90 degrees
     - 2 deg
     - 0.50 deg at ss_hot, 4.88 GHz (0.17 to 0.50)
     - extracted
     - iq_phase_error
   * - Amplitude of Q against I
     - 0.5 dB
     - 0.014 dB at ss_cold, 4.70 GHz
     - extracted
     - iq_amplitude_error
   * - The same at 4.88 GHz, 8-sample mismatch run at tt
     - divides, 3 deg, 1 dB
     - all 8 divide with Q lagging, 1.79 deg, 0.49 dB
     - extracted
     - iq_mismatch_divides, iq_mismatch_phase, iq_mismatch_amplitude
   * - Supply current, tt, test path off
     - 24 mA
     - 22.0 mA
     - extracted
     - iq_supply_current
   * - iq_en raised at 10 ns with I locked, 4.70 and 5.06 GHz
     - Q lags, both divide
     - Q lags and both divide in all 8 runs (the runs above)
     - extracted
     - iq_enable, iq_enable_divides
   * - Q forced to start leading, 4.88 GHz, 80 ns run
     - Q lags at the end, a restart seen
     - Q lags and both divide at the end at all four, one restart at each
     - extracted
     - iq_restart, iq_restart_divides, iq_restart_seen
   * - Outputs with no input
     - 20 mV pp
     - 0.0020 mV at ss_cold, no restart
     - extracted
     - iq_quiet
   * - The same, 8-sample mismatch run at ff_cold
     - 20 mV pp
     - 38.5 mV on outq at ff_cold (samples 1 and 4 restarted), missed
     - extracted
     - iq_quiet_mismatch
   * - Test-mode count of the Q output, iq_lag after it
     - 5 to 7, high
     - count 6 to 7 and iq_lag high at all four
     - extracted, RTL in d_cosim
     - iq_test_count, iq_test_lag
   * - Coupling: Re(j k) and \|k\| at fout, round trip with the VCO off
     - 0.1 or more, 0.35, 0.25
     - 0.131 at ss_cold, 0.215 at ff_cold, 0.090 at ss_cold
     - extracted (AC)
     - iq_coupling_sign, iq_coupling_size, iq_coupling_round_trip
   * - Receive sensitivity at 4.88 GHz, both outputs divide and Q lags
     - 120 mV
     - 73.8 mV at ss_hot (41.2 to 73.8 mV), on commit b5cc2fd
     - extracted
     - runs/iq_sensitivity.csv

With no VCO the detector reads a still I and leaves the Q core on, so both
outputs stay still at every corner. Its still-I latch is bistable at rest,
though, and in two of the eight mismatch samples it reads I as running and
restarts the Q core. Each restart steps outq by the Q core's DC offset, so
the quiet row misses there with 38.5 mV against 20 mV
(notes/iq-detect-still-latch-bistable.rst). At all six crossing corners
receive mode divides with Q lagging within 0.93 degrees and 0.015 dB
(runs/crossings.md). The sign sweep (``make iq-sign``, 32 runs) and the
start sweep (``make iq-start``, 16 runs) ended with Q lagging and both
outputs dividing in every run, on commit b5cc2fd (runs/iq_sign.csv,
runs/iq_start.csv).

The model's lock band at 200 mV is 3.10 to 7.40 GHz at tt, 2.73 to 6.87 GHz
at ss_cold, 2.79 to 6.52 GHz at ss_hot and 3.88 to 9.23 GHz at ff_cold
(runs/model.md, ``make model-record`` on commit 2a04648). Its sensitivity at
4.88 GHz is 55.8 mV at tt and 76.9 mV at ss_hot (runs/model_curve.csv),
against 62.0 and 85.7 mV from the bisection of the extracted circuit in CI.

Phase noise is not given: ngspice has no periodic noise analysis, and its
devices are silent in transient.

Curves
------

The curves are made by ``make plots`` (tools/plots.py) from the recorded
runs named under each. Each is at the recorded trim code of its corner,
except the trim-code sweep.

.. image:: sensitivity.png
   :width: 500
   :alt: Sensitivity against input frequency

Sensitivity against input frequency at tt and ss_hot, the worst corner. The
lines are the model (runs/model_curve.csv). The points are the smallest drive
that divides in the extracted lock maps (runs/lock_map_tt.csv and
runs/lock_map_ss_hot.csv, drives of 60, 90, 120, 200 and 300 mV), with a bar
down to the largest drive below it that does not. A triangle marks a
frequency where the map's lowest drive, 60 mV, already divides. The dashed
line is the 120 mV limit. The lock maps are of commit b5cc2fd, run with the
divide deck as CI runs it.

.. image:: swing.png
   :width: 500
   :alt: Output swing against input frequency

Output swing into the LO buffer load against input frequency, 200 mV input,
from the extracted lock maps at every corner. The dashed line is the 300 mV
limit.

.. image:: trim_code.png
   :width: 700
   :alt: Division and supply current against trim code

Left, the input frequencies that divide at 90 mV, the trim drive, against
trim code at tt on the extracted core. A higher code moves the upper edge up,
from 5.6 GHz at code 0 to 6.5 GHz at codes 6 and 7, and every code divides
down to 4.1 GHz, the lowest frequency run. Right, the supply current with the
test path off, averaged over those runs: 11.3 mA at code 0 to 15.8 mA at
code 7 (runs/code_sweep.csv, ``make code-sweep`` on commit b5cc2fd).

Design notes
------------

The division condition is set by the complex loop gain at fout and 3 fout
together. The mixer turns a tone at fout into the conjugate at fout and a
tone at 3 fout, and the 3 fout tone comes round the loop and mixes back
onto fout. With g1 the gain from fout to fout, and g13 and g31 the paths
through 3 fout, the divided mode grows where \|g1\| > \|1 - g13 g31\|, and the
LO phase cancels in g13 g31. model/loop.py keeps 5 fout as well where the
3 fout tone's own loop is strong. The divide bench starts from a small seed
and needs 100 mV of swing when its window opens at 8 ns, so the model asks
for growth at that rate and not for a bare margin above 1.

The design review, with every finding, its failing case and the run that
covers it, is in design_review.rst, and the failures met during the design
are in notes/.
