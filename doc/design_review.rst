Design review
=============

The plan was reviewed twice before design work, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. Each finding
below has the failing case, its severity, the fix or the reason for none, and
the test or run that covers it now. R1 to R10 come from the first review, S1
to S4 from the second. D1 to D32 were found during the design and are kept
here in the same form. V1 to V9 come from the review of the changed loop:
after the first cut missed at ff_cold, the changed loop plan was given, with
the specification alone, to one reviewer who had no part in it and ran no
simulation. C1 and C2 were found in the crossing runs. Q1 to Q5 come from the
review of the receive mode, given with the specification, the plan and the
measured figures of the transmit divider to one reviewer who had no part in
it; the reviewer worked the cases by hand and with an idealised integration of
two coupled Miller loops and ran no circuit simulation. D17 onwards were found
while the receive mode was built. Figures name their run and say whether they
are from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The mixer had no load of its own, so its 1 mA a side reached the quad drains through the TIA feedback resistor and put the TIA input below the quad sources at ss_cold.
     - blocks every division row
     - PMOS sources feed each quad drain's whole DC current (30 x ib_mixp), so R_F (2.2 kohm) carries only the mismatch of the two mirrors, 26 to 48 uA. The TIA input sits at 1.09 to 1.34 V over the corners and codes.
     - make headroom at every corner (runs/headroom.txt): the smallest vds - vdsat of any stacked device is 0.104 V (TIA tail, ss_hot at code 4), and every other is 0.113 V or more; the output common mode is 0.41 to 0.70 V.
   * - R2
     - The divides window did not fit in a 20 ns record, so every divide row, the bisection and the trim would fail on a correct divider.
     - blocks
     - Runs are 24 ns. tools/divides.py fails with a message when its window does not fit, and reads a repeated last time point, which ngspice writes.
     - tests/test_divides.py (24 cases): a clean fin/2 record of 24 ns divides, 20 ns fails, 0.3% off fin/2 fails on drift, inverted output divides, swapped columns do not, missing or garbled files fail.
   * - R3
     - The trim kept the lowest code that divides at 120 mV on the schematic, leaving no margin for extraction.
     - blocks sensitivity
     - tools/trim.py trims at 90 mV at 4.70 and 5.06 GHz, on rivdiv with the extracted core (D11). The recorded codes are 0 at tt, ss_cold and ff_cold and 5 at ss_hot (runs/trim.csv).
     - make trim; the sensitivity row at the recorded codes
   * - R4
     - ngspice is silent in transient and the schematic symmetric, so the fout mode started from round-off and the kept code and sensitivity measured start-up time.
     - loses margin
     - Every division bench gives the loop the same small differential disturbance, 1 ns of pseudo-random current up to 20 uA from 0.5 ns (benches/setup.spice, benches/seed.spice). It was first a single 50 ps kick; the divided mode grows only from the part of the seed in phase with the input, which a single kick can lack at some frequency. The quiet row also has a mismatch run.
     - runs/seed_ss_hot.txt: at ss_hot, 5.06 GHz, 90 mV, code 0 and with the single kick that the seed was then, the run without the seed is still growing at 24 ns (118 mV, divides 0), with the seed it divides (372 mV).
   * - R5
     - The follower output sat below the LO buffer's input range, and a plain capacitor load hid it.
     - blocks use of the LO
     - benches/lo_load.spice is a replica of the AC-coupled LO buffer (MIM, high-poly bias, NMOS pair and tail) on its own supply. The followers are wide LVT devices with low-density sinks.
     - divide prints out_cm_v: 0.40 to 0.70 V over the corners at the operating point (runs/headroom.txt), 0.38 V at ss_cold code 7, inside 0.35 to 1.1 V.
   * - R6
     - A quad sized for 1 mA put enough capacitance on the buffer to pull its pole to 4 to 6 GHz at ss_hot.
     - blocks sensitivity at the worst corner
     - Buffer at 3 mA into 0.17 kohm loads. Since the quad was doubled for the hot, low-drive cases (D31) its pole loaded by the quad is 3.7 GHz at ss_hot, under the plan's 8 GHz, and the buffer's 96 um pair holds its gain past the pole. 120 mV at 5.06 GHz gives 318 mV peak-to-peak at the quad gates, which switches the wider quad, and the sensitivity row holds at ss_hot.
     - make buffer CORNER=ss_hot (runs/buffer_ss_hot.txt, schematic): gain 2.27 at DC and 1.31 at 5.06 GHz, pole 3.68 GHz, 318 mV at the quad with 120 mV in.
   * - R7
     - The loop gain of 1.8 was a mid-band figure; with the allowed poles it fell to 1.38 at 2.53 GHz.
     - loses margin
     - Budget at fout with every pole. benches/open_loop.spice opens the loop at fb and loads out with a second core's fb; tools/loop_gain.py gives the gain at fout and 3 fout. The full model is not built yet.
     - runs/open_loop_ff_cold.txt (open_loop at ff_cold, 4.88 GHz, 200 mV in, 200 mV at fb): 1.51 at code 0, 2.17 at code 3, 2.76 at code 7, with out at 3 fout 0.14 to 0.21 of out at fout. The model's own block run is pending (model).
   * - R8
     - With no LO the prescaler's first stage free-ran near 1 GHz and a dead divider passed the production test.
     - blocks the production test
     - The prescaler's input buffer is biased at two levels 110 mV apart, so the first stage holds its state with no LO and still divides a 300 mV LO.
     - Own rows test_dead_divider (testmode with vin = 0, pass 0 at every corner), prescaler_idle (no pre_clk edge at every corner) and prescaler_idle_mismatch (16 samples at tt, ss_hot and ff_cold).
   * - R9
     - A 100 ns testmode run could not reach done.
     - blocks test_count and test_pass
     - testmode prints done and fails count and pass when done is low at the end. The run is now 130 ns (see D4 and D13).
     - testmode at every corner: done rises near 125 ns.
   * - R10
     - With the 24 ns runs, the bisection and the model's search, CI was far over its CPU budget.
     - loses margin
     - The trim is a make target with committed codes. Sensitivity is a 7-step bisection. The model is not built yet.
     - CI wall time is recorded in runs/ci.md.
   * - S1
     - With the poles the plan allowed, the loop gain at 3 fout stayed above 1 and the 3 fout product could cancel division at fout (ss_hot, code 3, 4.70 GHz).
     - blocks division at the band edges
     - The loop is now a band-pass: the return's high-pass corner is near 1 GHz and a 98 fF low-pass across the TIA outputs cuts fin and 3 fout. The case did show up at ff_cold with 200 mV, where a fully switched quad makes a strong 3 fout product: with 72 fF the loop did not start at 4.88 GHz, and with 98 fF it does not start at 4.70 GHz, while 90 mV divides at both (D2). The complex budget at fout and 3 fout at every corner needs the model. Still open and listed.
     - divide rows at 4.70, 4.88 and 5.06 GHz at every corner and in mismatch; pending row loop_3fout_budget.
   * - S2
     - A dead LO stops clk_pre, and a start without reset could report the previous passing count.
     - blocks the production test
     - Every start clears count, done and pass in the clk_ref domain, and the clk_pre domain is cleared asynchronously, so no clk_pre edge is needed. clk_ref alone raises done.
     - logic bench (rtl/tb_rivdiv_test.sv, row logic_bench): a passing window, clk_pre stopped, a second start without reset gives done 1, count 0, pass 0.
   * - S3
     - No run checked that the prescaler stays still without an LO, so a missing offset met every row.
     - blocks the production test
     - As R8. tt and ss_hot, not ff_cold, were the hardest corners to stop, so the mismatch row runs at all three.
     - prescaler_idle and prescaler_idle_mismatch rows; test_dead_divider at every corner.
   * - S4
     - Upper trim codes drew the TIA output down and took the followers' headroom at ss_cold.
     - blocks the upper codes
     - The PMOS sources at the TIA outputs carry the whole trimmed share of the tail plus a fixed third (ib_tiap is 50 uA x (3 + code)/9), so the load resistors carry 0.5 mA a side at every code.
     - make headroom at ss_cold with codes 0 and 7 (runs/headroom.txt): the TIA output moves from 1.21 to 1.17 V and the output common mode from 0.45 to 0.38 V; the smallest margin stays 0.115 V.
   * - D1
     - The first closed loop settled into a beat mode at fin with a slow beat instead of dividing.
     - blocks division
     - High-pass corner of the return moved to about 1 GHz and a low-pass added across the TIA outputs (doc/notes/core-beat-mode.rst).
     - divide rows; wide_band at tt
   * - D2
     - With 160 fF across the TIA outputs ss_hot could not be trimmed at 5.06 GHz. With 40 fF ff_cold fell back into the beat mode, and with 72 fF it lost the divided mode at 4.88 GHz and 200 mV.
     - blocks trim and division
     - 98 fF, with ss_hot trimmed up (doc/notes/core-loop-lowpass.rst). The divides row still misses at ff_cold, 4.70 GHz, 200 mV, and is listed.
     - make trim at every corner; divide rows
   * - D3
     - The TIA's return ratio was only 1.0 to 1.45 at balance (1.003 at ff_cold, 0.78 at ff, 85 C, 1.71 V, where the phase-margin measure found no crossing), because the quad's two devices on each TIA input present their channel resistance in parallel at balance and loaded the input to about 0.5 kohm.
     - loses margin; no figure at one crossing
     - The fix is in the quad's bias. A fifth of the gm pair's current is bled in at the quad sources, so the quad carries 1.2 mA a side and is 0.18 um long, and the feedback resistors are 1.48 kohm. Since the quad was doubled in width (D31) the return ratio at balance is 1.27 (ff_hot_low) to 2.28 (ss_cold) on the extracted core, against 2.0 to 2.7 before, with 101 to 137 degrees of phase margin. At fout the TIA gives 2.7 to 2.8 times the transimpedance of a plain poly load with the same 0.48 V drop at the quad's 1 mA, and it falls 2.9 to 6.0 times from fout to 3 fout against 1.4 to 1.9 times for the plain load (schematic, commit 2a04648).
     - tia_stability row at every corner (extracted); tia_input bench at every corner (runs/tia_input.txt, schematic); crossing_tia_stability (runs/crossings.md) and signoff/crossings.toml at ff, 85 C, 1.71 V
   * - D4
     - Test mode counted nothing: first because the co-simulated logic missed a reset that was low from time zero, then because the prescaler's bias node settles over about 100 ns at ss_cold.
     - blocks test_count
     - The bench pulses the reset (doc/notes/testmode-reset-edge.rst). For a while it started the window 140 ns after test_en (testmode-prescaler-bias-settling.rst), until the test path's bias was made to settle in under 30 ns (D13).
     - test_count and test_pass at every corner
   * - D5
     - With the bias block in place, divide runs ended in timestep too small at their last point.
     - blocks every divide row
     - abstol of 1 nA for every run (doc/notes/divide-end-timestep.rst).
     - every divide run
   * - D6
     - The first cut did not divide at ff_cold, 4.70 GHz, 200 mV (the seed decayed within 2 ns) while 90 mV divided. The round trip through 3 fout, \|g13 g31\| = 3.6 at 109 degrees, worked against the conjugating path, and with the 5 fout paths the margin was 0.97 at 200 mV and 0.78 at 300 mV against 1.22 at 90 mV.
     - blocks divides and output_swing
     - The quad bleed (D3) lets the quad switch with a smaller LO, so with a third bled \|g1\| rose 1.7 times from 90 to 300 mV at ff_cold instead of 2.6 times, and the loop trimmed at 90 mV carried less excess gain at full drive. On the schematic of that step the smallest ff_cold margin became 1.21 (doc/notes/core-3fout-cancellation.rst). The bleed is now a fifth (D7), and D11 covers what is left at ff_cold.
     - runs/loop_budget_first_cut.md, runs/loop_budget_schematic.md, runs/loop_budget.md (extracted); lock maps before (runs/lock_map_*_first_cut.csv) and after; divides, divides_overdrive and divides_mismatch rows
   * - D7
     - With two thirds and with half of the gm pair's current bled, ss_hot at 5.06 GHz and 90 mV did not divide: the output carried a tone near 0.58 GHz and 3 to 11% period error. Once the loop drives the gm pair fully, a side whose current falls below the bleed current cuts its quad off.
     - blocks division
     - A third was bled, which held on the schematic, but the extracted loop at ss_hot fell into the same state at 200 and 300 mV (runs/lock_map_ss_hot_third_bleed.csv). A fifth is bled now, and divides 4.88 GHz at 200 mV and 4.70 GHz at 300 mV extracted at ss_hot (doc/notes/core-quad-bleed.rst).
     - lock maps; function, divides and divides_overdrive rows
   * - D8
     - The first drawing of the core added 70 to 85 fF to each mixer output, TIA output and quad source, much of it inside the 1 um PMOS rows, and the extracted loop lost the 90 mV trim drive at ss_hot (sensitivity 170 mV extracted against 72 mV on the schematic).
     - blocks sensitivity
     - Mixer PMOS sources back to 0.5 um at the old density, 72 fF across the TIA outputs (50 fF since D31), and trim bases of 8 (TIA) and 6 (followers) units. Tighter floorplan with the signal nets on short straps. The extracted loop at ss_hot still does not divide at 90 mV at code 0, which the schematic's trim keeps there (runs/trim.csv), so the extracted sensitivity at ss_hot has less room than the schematic's.
     - sensitivity row (extracted); make trim's extracted check (runs/trim.csv)
   * - D9
     - Magic extracts every finger as its own device (433 fingers), and the extracted core simulated 4.8 times slower than the schematic, which put CI far over its time.
     - loses CI time
     - tools/merge_fingers.py merges parallel fingers into one device with w summed, nf the finger count and the junctions summed per terminal, and keeps every capacitor. Copies with m would share one mismatch draw, so they are not used. signoff checks that this netlist matches the schematic and holds Magic's capacitance.
     - tests/test_merge_fingers.py; core.toml lvs and pex
   * - D10
     - The drawn core's own bench (core_divide) did not divide cleanly at ss_cold on the first extracted floorplan, with a 5-cycle beat, while the whole rivdiv did.
     - blocks core_divide
     - Gone with the resized PMOS and the raised trim base (D8).
     - core_divide row of signoff/core.toml at every corner
   * - C1
     - At ff, 85 C, 1.71 V with low passives the prescaler free-ran with no LO (5 pre_clk edges in 60 ns), because its offset, a current times a poly resistor, fell with the resistor corner while the first stage needed more offset hot.
     - blocks the production test at a crossing
     - The offset is now the gate-voltage difference of one nfet replica against six in parallel at the same current, which grows with the clock pair's overdrive (doc/notes/prescaler-offset-tracking.rst).
     - signoff/crossings.toml (prescaler_idle at ff_hot_low, in CI); crossing_prescaler_idle at every crossing; prescaler_idle_mismatch
   * - C2
     - The TIA at ff, 85 C, 1.71 V had no unity crossing (return ratio 0.78), so tia_stability had no figure there.
     - no figure at a crossing
     - As D3. The phase margin there is now 137 degrees on the extracted core (runs/crossings.md).
     - signoff/crossings.toml (tia_stability at ff_hot_low, in CI)
   * - D11
     - Without wire loads the schematic is much faster than the drawn core, and at ff_cold with 90 mV it falls into other modes (period errors of 50 to 250%) at most codes: the trim search on the schematic keeps code 7 there, while the extracted core divides 4.70 GHz at 90 mV at code 0. At code 7 the extracted ff_cold loop does not divide 4.70 GHz at 300 mV (the 3 fout cancellation of D6 at the highest bandwidth), although it does at codes 0 and 5.
     - blocks divides_overdrive at ff_cold
     - The specification has the trim search on the schematic, and it also has schematics simulated with estimated wire loads. The core's only wire loads are its extraction's, so the search now runs on the rivdiv schematic with the extracted core, the netlist that every row is judged on. The bare schematic's search is printed beside it (doc/notes/trim-schematic-fidelity.rst). The recorded codes are 0, 0, 5 and 0, and at ff_cold code 0 divides 4.70 GHz at 300 mV. At these codes the bare schematic meets every division row, divides_overdrive, output_swing and the mismatch run at every corner, but its sensitivity at ff_cold is 128.8 mV, since it falls into other modes at low drive there (runs/schematic_rows.txt).
     - make trim (runs/trim.csv, runs/trim_steps.csv); make schematic-rows; divides_overdrive at ff_cold
   * - D12
     - The after-fix lock map at ss_cold missed 5.1 to 5.4 GHz at 200 mV with full swing while 90, 120 and 300 mV divided there. The lock rang at about 0.5 GHz for 10 to 15 ns at high drive, a decaying remnant of the beat mode of D1, and 5.06 GHz at 200 mV, a point of the divides row, passed with 0.92% period error against the 1% allowed. At ss_hot, codes 3 and 4 rang the same way at 5.06 GHz and 300 mV (1.13%, a miss, and 0.94%).
     - loses margin; would block divides under small shifts
     - Gate-bias resistors shortened from 0.86 to 0.55 um (476 to about 400 ohm), which moves the return's corner from 0.9 to 1.1 GHz. On edited copies of the extracted core, 0.5 um cut the ss_cold error to 0.11% and 1.5 um made the ringing sustain. A smaller return MIM damped it too but cost ss_hot its 90 mV trim (runs/return_corner.md, doc/notes/core-lock-ringing.rst). ss_hot now trims to code 5.
     - lock maps at every corner (runs/lock_map_*.csv); divides and divides_overdrive rows
   * - D13
     - The test mirrors' gate line was switched onto pgate through a 1 um transmission gate with little overdrive at 0.8 V, and its charge, held at vdd while off, went into pgate at test_en. pgate jumped 40 to 47 mV, and the test path settled 235 to 397 ns after test_en, so testmode waited 140 ns and ran 275 ns, the longest runs of CI.
     - loses CI time; a tester would wait as long
     - The test mirrors stay on, with their gates on pgate, and test_en steers their current to the test path or to a dump diode (0.1 mA more in normal mode). The test path now settles in 14 to 29 ns, and testmode opens its window at 45 ns and ends at 130 ns. testmode and prescaler_idle kick the prescaler's latches (5 uA each way for 250 ps into q1 and q3), so both show a prescaler that returns to rest (doc/notes/prescaler-bias-settling.rst).
     - prescaler_bias review bench at every corner (runs/prescaler_bias.txt); test_count, test_pass, test_dead_divider, prescaler_idle and prescaler_idle_mismatch
   * - D14
     - test_dead_divider judged only pass. On a copy with the prescaler's offset removed, testmode with no input at tt counted 10 with pass 0, so a free-running prescaler met the row.
     - lets a broken test path through
     - New own row test_dead_count: with no input the count must be 0, on the same runs.
     - test_dead_count at every corner
   * - D15
     - The model's first seed, the phasor at fout of the whole loop's response with no input, was 0.41 mV at 4.88 GHz, tt. It asked the mode for 0.78/ns, while the divide record at 7.6 GHz shows the mode at 5 to 10 mV near 1 ns, so the bench needs about 0.4/ns.
     - would move the model's edges inwards by several per cent
     - The seed is taken from the loop opened at fb with the input on and the seed current at out, as the largest size at fout over one output period (doc/notes/model-seed-size.rst). Growth during the seed is still left out, so the model asks for a little more than the bench needs.
     - model_agreement at tt; runs/model.md
   * - D16
     - A 16-sample mismatch run at ss_hot (code 5), on a draw other than those kept, did not divide 5.06 GHz at 200 mV with full swing: the lock still rang at about 0.5 GHz in the window, with 1.17% period error in one sample and 0.81% in another. CI runs mismatch only at tt. Four other draws on the extracted core all divided, the worst sample with 0.35%.
     - blocks divides under mismatch at the upper edge
     - The gate-bias resistors are 2.85 x 2.0 um (461 to 430 ohm at ss 85 C), which raises the return's high-pass corner by 7 to 10% at every corner. On a copy of the extracted core this cut the worst sample's error from 0.35% to 0.12%, and on the drawn change that sample reads 0.079% and the worst of its draw 0.115% (runs/mismatch_ringing.md). A larger TIA low-pass damped less and cost swing, and the trim code's excess gain at 200 mV was not the cause (doc/notes/core-mismatch-ringing.rst). The trim codes stay 0, 0, 5 and 0.
     - own rows divides_mismatch_edges_ss_hot and divides_mismatch_edges_ff_cold; runs/mismatch_ringing.md
   * - V1
     - The budget given to the review was made before the trim base was raised (D8), and at ff_cold the margin falls about 0.8% for each 1% of loop gain, so the plan's 1.21 at 4.70 GHz, 300 mV could be near 1.1 at the new code 0.
     - loses margin
     - The budget was re-run on the extracted core. At ff_cold, code 7, it gave 1.03 at 4.70 GHz and 200 mV and 0.89 at 300 mV, and the transistors agreed: 200 mV divided and 300 mV did not (D11). At the code now recorded, 0, the ff_cold margins are 1.73 to 2.60, and 300 mV divides (runs/loop_budget.md).
     - runs/loop_budget.md; divides, divides_overdrive, divides_mismatch
   * - V2
     - Raising both trim bases by two units for ss_hot's sake also gives ff_cold a third more TIA and half more follower current, with no lower code to fall back to.
     - loses margin
     - Kept, because ss_hot needed the gain on the extracted core. The trim now runs on the extracted core (D11) and keeps code 0 at ff_cold, which divides 4.70 GHz at 200 and 300 mV.
     - runs/loop_budget.md; runs/lock_map_ff_cold.csv (extracted)
   * - V3
     - No growth figure backs a margin: with a loop delay of 80 to 230 ps, growing a 2 to 3 mV seed to 100 mV within the bench's window needs a margin of 1.05 to 1.16, so margins near 1.2 leave 4 to 15%.
     - loses margin
     - The divide bench judges growth. On the extracted core the margins at 200 and 300 mV are 1.9 or more at tt, ss_cold and ss_hot, but at 90 mV ss_hot reads 0.84 to 1.01, and the extracted core did not divide there at code 0, so the trim's drive is where the margin is thinnest. The trim on the extracted core (D11) now raises ss_hot to code 5, where the 90 mV margins are 1.26 at 4.70 GHz and 1.06 at 5.06 GHz (runs/loop_budget.md). The model of the next step predicts its edges at the bench's growth rate.
     - divide rows; runs/loop_budget.md
   * - V4
     - With a third bled, a side's current falls to the bleed current at 250 to 375 mV pp at out, below the loop's settled swing, so the bleed's cut-off (D7) could still appear at full swing.
     - blocks division
     - Confirmed on the extracted core at ss_hot (D7): a third bled failed at 200 and 300 mV. With a fifth the extracted ss_hot map at code 0 divides 4.4 to 5.4 GHz at 200 and 300 mV with under 0.06% period error (runs/lock_map_ss_hot_code0.csv).
     - lock maps; divides_overdrive
   * - V5
     - The mixer PMOS sources' vds is the TIA load drop, so their 0.13 V margin at ss_hot moves about 5 mV per 1% of resistance, and ss 85 C with low passives could leave almost none.
     - loses margin
     - The PMOS went back to 0.5 um at the old density (D8). The crossing runs at ss 85 C with low passives judge it.
     - make headroom at ss_hot; crossing_divides at ss_hot_low (runs/crossings.md)
   * - V6
     - The plan named no crossing runs (ff hot at 1.71 V, ff with high passives, ss with low passives).
     - loses margin
     - All six crossings are run with each block's shortest bench (runs/crossings.md); the two first-cut misses are kept as rows in signoff/crossings.toml.
     - runs/crossings.md; signoff/crossings.toml
   * - V7
     - A static offset of about 15 to 20 mV at the quad gates unbalances the quad enough that the loop, whose gain without switching is large at ff_cold, could oscillate with no input.
     - could block quiet_output
     - Covered: quiet_mismatch draws every device's mismatch in the whole rivdiv, the input buffer included, 16 samples at ff_cold.
     - quiet_mismatch
   * - V8
     - The ss_cold margins of 20 to 34 come from \|1 - g13 g31\| near 0.1 to 0.2 and read as robustness that is not there.
     - cosmetic
     - The budget prints \|g1\|, the angle and the two-tone margin beside the margin, so the cause is visible.
     - runs/loop_budget.md
   * - V9
     - Units were unclear in the plan (swing peak-to-peak or peak, drive at the source).
     - cosmetic
     - Swings are peak-to-peak differential and drives peak differential at the 50 ohm source, as the README states.
     - README
   * - Q1
     - Once both loops run, Q leading is a stable state too. In the idealised loops a pair locked with Q lagging held for 46 ns after the coupling was reversed, and starts from a seed applied alike to both cores (ff_cold, margin about 3, \|k\| 0.3; and margin 1.8, \|k\| 0.1, at two seed phases) settled with Q leading. A radio that starts the VCO with iq_en high would invert its sideband on some starts.
     - blocks the sign, a product failure
     - The coupling only biases the start. The Q core's tails come on only with iq_en, which the radio raises with the VCO running, so Q grows from the current that the running I output forces through the coupling. iq_detect stays on in receive mode, and when it reads Q leading or sees no Q edges it turns the Q tails off for about 10 ns and ignores its own reading until Q has grown again.
     - iq_enable, iq_enable_divides, iq_restart, iq_restart_divides and iq_restart_seen at every corner; make iq-sign (eight relative seed phases) and make iq-start (120 and 300 mV) at every corner, runs/iq_sign.csv and runs/iq_start.csv
   * - Q2
     - The plan took k = y H as real for a MIM coupling, but H lags by tens of degrees at fout. At a 95 degree lag the gap between the two signs' thresholds reverses, and in the idealised loop iq_en rising after lock gave Q leading.
     - blocks the sign at ss_hot
     - H was simulated at every corner before the coupling was chosen (benches/coupling.spice, runs/coupling.md). On the extracted core it lags by 93 to 136 degrees at fout, more than the plan's 45 to 100, because the follower also drives the coupling networks and the detector. The coupling is a 1.3 kohm poly resistor with a 7 x 7 um MIM, which blocks DC and lets y lead by about 20 degrees. Re(j k) is then 0.13 to 0.20 at the fout of 4.70 and 5.06 GHz, with the I core's coupling crossed.
     - iq_coupling_sign (Re(j k) at least 0.1) at every corner; iq_enable
   * - Q3
     - The idle Q side slows every transmit run, and the receive rows come to 110 to 190 CPU minutes, not 60, so CI would take 55 to 65 minutes.
     - misses the CI time aim
     - The longer sweeps (sign, start, receive sensitivity) are recorded make targets, not CI steps. ngspice runs with KLU (the same figures to six digits, a fifth less time), and the quiet and test-mode benches were shortened (runs/bench_time.md). CI's wall time and CPU minutes are recorded.
     - runs/ci.md
   * - Q4
     - A die with the Q loop dead (a Q follower sink open) gives iq_lag from offsets, half of them high, and the count sees only the I output.
     - production test escape
     - A second prescaler first stage sits on outq as the load copy of the one on out, and iq_en moves the prescaler's tail bias from the I input pair to the Q pair, so with test_en and iq_en high the count comes from the Q output. The tester reads iq_lag once that count has passed.
     - iq_test_count and iq_test_lag at every corner
   * - Q5
     - \|k\| rises above fout, and \|k\| = 0.5 at fout gave a round trip of 0.45. With no input each core's self-loop through the quad's mismatch adds to the coupling, and the pair oscillates where that self-gain reaches about 1 - \|k\|.
     - loses margin on the quiet rows
     - \|k\| is 0.19 to 0.23 at fout, and the round trip peaks at 0.07 to 0.10 near 1 to 1.5 GHz with the VCO off (runs/coupling.md).
     - iq_coupling_size (\|k\| at most 0.35) and iq_coupling_round_trip (at most 0.25) at every corner; iq_quiet at every corner and iq_quiet_mismatch (16 samples at ff_cold)
   * - D17
     - The Q core's PMOS sources take their bias from NMOS sink mirrors, which the first cut steered with PMOS switches. The core's PMOS reference diode sits near 0.83 V at ss_cold, too little gate drive for a PMOS switch, so the sink's cascode fell to 0.12 V, the Q mixer's PMOS sources ran short and the Q TIA input sat 156 mV below the I one. Q came out 0.28 dB smaller than I with 0.33 degrees of phase error at ss_cold, 4.88 GHz (divide_iq, extracted core).
     - loses margin on iq_amplitude_error
     - The sink-side steering switches are NMOS, whose gates are at vdd. Every Q bias line now equals its I line to within 0.1 mV at ss_cold, and the amplitude error there is 0.009 dB (doc/notes/bias-q-sink-switch.rst).
     - iq_amplitude_error and iq_phase_error at every corner
   * - D18
     - The detector's flip-flops, first the prescaler's latch scaled to 100 uA, kept the state they took at iq_en when the inputs were 300 mV pp: Q leading until 50 ns and lagging after, and Q lagging by 110 degrees, were read wrongly at tt (detector bench, schematic).
     - blocks the restart
     - Each latch runs at 50 uA into 6 kohm with a 4 um clock pair and a 1 um regenerative pair, so the clock steers it fully and the regenerative pair lets go (doc/notes/iq-detect-latch-follow.rst).
     - runs/iq_detect.md, every case at every corner at 300 and 900 mV pp; iq_restart_seen
   * - D19
     - The detector's restart lasts 10.0 ns at tt, 12.3 ns at ss_hot, 7.9 ns at ff_cold and 18.0 ns at ss_cold, against the plan's "about 10 ns" (8 to 15 ns taken as the aim). Its RC timer and Schmitt thresholds both move with the corner, 2.3 times from ff_cold to ss_cold.
     - cosmetic while the rows hold; a longer restart costs the radio time
     - Left as it is. The restart rows hold at every corner with these times (Q regrows from I within the blanking that follows). A timer current mirrored from ib_det, or thresholds both set by NMOS, would narrow it (doc/notes/iq-detect-restart-spread.rst).
     - iq_restart, iq_restart_divides, iq_restart_seen at every corner
   * - D20
     - The first planted slip for the receive mode wrote the Q-into-I coupling straight, so that the coupling's preference flips, and aimed it at iq_lags. divide_iq at 4.88 GHz still ended with Q lagging, 2.9 and 3.9 degrees off quadrature at tt and ss_cold, and so did the slip that crosses the I-into-Q coupling instead (3.0 to 4.6 degrees at tt, ss_cold and ss_hot). In a start with iq_en already high, Q's state follows the I-into-Q path and something other than the coupling's sign; the mechanism was not found. The eight-phase sign sweep gives the same state for every Q seed delay at every corner, and the same steady phase to 0.001 degree.
     - lets a reversed coupling through the rows that judge only the sign
     - Kept as a listed miss (tests/faults/coupling_both_straight.patch, signoff/pending). Both slips pull the pair off quadrature, which iq_phase_error catches (runs/coupling_faults.md). The fault entry in CI is a decimal slip in the coupling resistors, caught by iq_coupling_sign on AC runs. iq_enable raises iq_en with I locked, the case in which Q grows from the coupling, and the restart bench forces Q leading with a reversed bench coupling.
     - fault coupling_resistor_long (iq_coupling_sign); runs/coupling_faults.md; iq_enable; iq_restart; runs/iq_sign.csv
   * - D21
     - The quiet bench read the bias over 1.9 to 2 us, but at ss_cold the reference, slower to leave its zero-current state with the receive-mode mirrors, settles within 0.1 mV only at 2.30 us, so vgm and the current were read early (1.038 V against 1.061 V).
     - loses margin on the quiet rows' meaning
     - The kick comes at 3 us and the bias is read over 2.9 to 3 us. The ramp and start-up run on the truncation error with a 10 ns cap, and a 4 GHz sine on a node of its own keeps the step under 42 ps from the kick on, so the bench is shorter as well (doc/notes/quiet-bias-read-early.rst, runs/bench_time.md).
     - quiet_output, quiet_mismatch, bias_startup
   * - D22
     - The first receive divide bench had iq_en high from the start, so the VCO and both loops came up together, the case of Q1. On the nominal circuits Q always lagged, but in the 16-sample mismatch run at tt (CI run of 194d2a7) 3 samples ended with Q leading inside the 24 ns window and one lagging sample was 3.09 degrees off quadrature, so iq_mismatch failed. The detector restarts such a Q, but not within that window.
     - blocks iq_mismatch as first written; a radio that starts the VCO with iq_en high waits for a restart
     - divide_iq now follows the receive-mode procedure: iq_en rises with the VCO running (at 1 ns at first, at 10 ns with I locked since D27), Q grows from the running I through the coupling, and both outputs are read over the last 32 output periods (of a 69 ns run since D27, 80 ns since D28). Q then lagged in every mismatch sample run (up to 2.96 degrees off). A simultaneous start is left to the detector, and the sweeps cover it on the nominal circuits only; with mismatch it is on the pending list (doc/notes/iq-simultaneous-start-mismatch.rst).
     - iq_divides, iq_phase_error, iq_amplitude_error, iq_mismatch_divides, iq_mismatch_phase, iq_mismatch_amplitude; runs/iq_start.csv, runs/iq_sign.csv
   * - D23
     - At the crossing corners ss_hot_low (ss, 85 C, 1.71 V, low passives) and sf_tt, the detector on its own bench read a Q that lags by 90 degrees as bad: iq_lag stayed low and it restarted the Q core every period. In rivdiv's receive divide bench the Q output was then restarted inside the window and did not divide there (amplitude -4.1 and -18.8 dB). The four locked corners and the other four crossings read correctly (runs/crossings.md).
     - blocks receive mode at two crossings
     - The reading stage's 2 um PMOS diodes took about 1.0 V at ss and 85 C with the whole 100 uA, which left the good pairs 0.07 V (0.03 V at sf_tt) of drain room, so they ran in triode and the bad side kept too much current. The stage now runs at 50 uA into 4 um lvt diodes (0.26 V of drain room at ss_hot_low) with 1:1 push and pull (doc/notes/iq-detect-crossing-misread.rst). On commit 80fd019 the detector bench reads cases 1, 2, 3 and 7 correctly at all six crossings (schematic), and divide_iq divides with Q lagging at ss_hot_low and sf_tt (extracted cores). At ss_hot_low the phase and amplitude errors (2.81 degrees, -1.26 dB) were still over the crossing rows' limits, which D25 mends.
     - crossing_detect rows of benches/crossings.toml; runs/crossings.md (receive mode)
   * - D24
     - With iq_en high and no VCO the detector read "no Q edges" and restarted the Q core every 24 to 52 ns. Each restart steps the Q output's common mode, and the loops' mismatch turned that into up to 56 to 62 mV pp differential at ff_cold (iq_quiet_mismatch, CI run of 194d2a7), against 20 mV. Turning off only the Q mixer in a restart was worse (doc/notes/iq-quiet-restart-steps.rst).
     - blocks iq_quiet_mismatch
     - The detector restarts the Q core only while I has edges. A latch clocked by I with I as its data (Xidle_i) is open only while its data is low, so it reads "I still" only with no I edges, and then steers most of the reading tail to the good side, so q_on stays high and iq_lag reads high. Holding the I-clocked flip-flop at "lag" did not work, because a latch with a still clock reads its data's DC level (doc/notes/iq-detect-still-clock.rst). The two flip-flops became four latches, so the count stays at 60 transistors. On commit 80fd019 iq_quiet reads 0.0007 to 0.0020 mV with no restart at the four corners, and iq_quiet_mismatch 5.47 mV at worst (8 samples at ff_cold, extracted cores). In one of those samples Xidle_i's own offset outweighs the 25 mV on i_p and the Q core is still restarted with no VCO, so a larger offset there is the next step (doc/notes/iq-quiet-restart-steps.rst).
     - iq_quiet at every corner, iq_quiet_mismatch; the detector bench's case 7 (no I, no Q) and cases 1 to 6 at every corner
   * - D25
     - At the crossing ss_hot_low (ss, 85 C, 1.71 V, low poly) receive mode settled 2.81 degrees off quadrature with Q 1.26 dB below I, steady and with no restart. With low poly the reference runs about 55% above its ss_hot current, the core's NMOS reference diodes sit at 0.90 to 0.97 V, and the Q side's 4 and 8 um NMOS steering switches saturated (380 to 460 mV across them), which left the PMOS cascodes 44 to 69 mV and cut the Q mixer, TIA and follower currents by 12, 21 and 9% against I's (probe runs, doc/notes/iq-crossing-quadrature.rst).
     - blocks receive mode at a crossing; the same kind of switch feeds the test path
     - Every source steering switch is now sized at ss, 85 C and low poly: 16 um for the mixer, buffer, detector, prescaler and converter lines, 32 um for the followers and 48 um for the TIA. On commit 2357529 divide_iq at the six crossings divides with Q lagging, with 0.06 degrees and 0.09 dB at ss_hot_low and at most 2.00 degrees (ff_cold_high, the settling residue) and 0.09 dB elsewhere (benches/crossings.toml, extracted cores). The locked corners' rows are in the CI run.
     - benches/crossings.toml divide_iq at the six crossings (outside CI); iq_phase_error, iq_amplitude_error and every receive row at the locked corners
   * - D26
     - With the division benches at 8 ps, the receive divide bench at tt, 4.70 GHz read Q as not dividing although its phasor was steady: tools/divides.py found 31 rising crossings of Q in the last 32 periods. The crossing search ended at the window's last record point, so a crossing between it and the next point was lost, and the ``--last`` window ended only 1% of a period before the record.
     - a false miss on any division row, once in about a hundred windows at 4 ps
     - The search runs one period past the window and keeps the crossings inside it, and the ``--last`` window ends a tenth of a period before the record (doc/notes/divide-window-end-crossing.rst).
     - tests/test_divides.py (a crossing 2 ps before the window's end between two 8 ps points), tests/test_iq.py (every record end over one output period)
   * - D27
     - CI took 3412 s and 377 CPU minutes (run of 7dbb2d4) against 30 minutes and 200. Every division run hit its 4 ps step cap at every step, the model's open-loop deck held a second bias block for its dummy core, the two no-input test benches stepped at 5 and 10 ps through a still circuit, and the enable rows had a 60 ns bench of their own.
     - blocks CI on a 2-core machine within two hours
     - The division benches step at 8 ps, finer above 5 GHz, which kept the sensitivities and every division verdict and moved swings by at most 0.4% and the receive figures by at most 0.003 degrees (runs/timestep.md). The dummy core takes copies of the core's bias currents. prescaler_idle and testmode with no input step at up to 50 ps, with a scratch free-running prescaler still caught (runs/bench_time.md). divide_iq raises iq_en at 10 ns with I locked and serves the enable rows. CI time is in runs/ci.md.
     - runs/timestep.md, runs/bench_time.md, runs/ci.md
   * - D28
     - The CI run of 8d33495 missed iq_mismatch_phase with 3.04 and 3.01 degrees in two of the 8 samples at tt. Q's phase was still settling in the read window (time constant 8.6 to 10.4 ns), and a fit to each sample gives steady errors of at most 2.57 degrees, so the window read about 0.45 degrees of residue.
     - blocks iq_mismatch_phase; thin margin against mismatch
     - divide_iq runs to 80 ns, 70 ns after iq_en rises, and the same samples read 0.34 to 2.66 degrees (doc/notes/iq-mismatch-phase-settling.rst). A stronger coupling would cut both the settling time and the steady error, with \|k\| and the round trip at 0.23 and 0.10 against 0.35 and 0.25; not tried.
     - iq_mismatch_phase, iq_phase_error
   * - D29
     - In the CI run of 7af5d78 iq_restart at ss_cold ended with "Timestep too small" at its stop time, with a last step of 1e-23 s. The division benches step at their cap all through, their stop times were whole numbers of steps, and round-off left a sliver of a step at the end, which ngspice cannot converge. The previous run, with the same deck but the extracted capacitors in another order, had passed.
     - a run without a value, at random over clones
     - Every division bench stops half a step past its nominal end (doc/notes/division-last-step.rst). The failed deck, with only its stop time changed, finishes with the same figures.
     - every row of the division benches in CI
   * - D30
     - In the changed detector, Xsample_i and Xidle_q are whole CML latches that nothing reads. They are there so that outq carries one latch clock and one latch data input, as out does. Their input pairs and tails alone would load the pins the same way with fewer devices, and every run of the whole circuit simulates all of them.
     - costs CI time; no function lost
     - Not changed. It was found after the last CI run, and the change would need the receive rows and the quadrature error checked again.
     - none yet
   * - D31
     - At 85 C and 1.71 V the quad half switched: no trim code at ss_hot, 192.6 mV sensitivity at ss_hot_low.
     - blocks trim and sensitivity
     - Wider quad and buffer pair, smaller TIA low-pass (doc/notes/loop-hot-low-drive.rst).
     - trim_search, trim_recorded, crossing_sensitivity
   * - D32
     - With no VCO, Xidle_i is bistable, so some mismatch samples restart the Q core; two of eight now exceed 20 mV on outq.
     - blocks iq_quiet_mismatch
     - Not mended; trials in doc/notes/iq-detect-still-latch-bistable.rst.
     - iq_quiet_mismatch (pending)
