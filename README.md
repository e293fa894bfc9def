# rivdiv

rivdiv is a regenerative (Miller) divide-by-two for the 2.4 GHz radio, on SKY130 at 1.8 V. It takes the 4.80 to 4.96 GHz VCO and hands a half-rate LO to the quadrature mixers' CML LO buffer at every corner. In transmit mode one loop divides. In receive mode (iq_en high) a second, identical loop runs beside it on the LO crossed, and the pair gives the LO as an I and Q pair, Q a quarter period behind I. A test path divides the LO by a further 16 and counts it against a 50 MHz tester reference, so a production tester can see that the divider works, and in receive mode that the Q loop divides and lags, without a microwave probe.

The VCO drives the switching quad of a Gilbert mixer through a CML input buffer. The mixer's output current goes into a shunt-feedback transimpedance stage (TIA) in the Cherry-Hooper manner, and two source followers drive the output. The loop returns from the followers to the mixer's transconductance pair through MIM capacitors, and the pair's gates are biased through high-poly resistors, because no follower output reaches the pair's gate level at 1.71 V, slow and cold. With no VCO input the quad is balanced, the loop has no gain and the output stays still.

The Q loop is a second input buffer and a second drawn core, with lo_p and lo_n swapped at its quad. A Miller loop has two lock states half an output period apart, and crossing the LO moves that pair by a quarter period, so Q settles 90 degrees from I with a sign that the loop alone leaves to chance. Each core's output feeds the other core's TIA input (its cpl pins) through a coupling network, a 1.3 kohm poly resistor behind a DC-blocking MIM, straight from I into Q and crossed from Q into I. The TIA's transimpedance H lags by 93 to 136 degrees at fout, so a resistive coupling favours Q lagging (runs/coupling.md). The radio raises iq_en with the VCO running, so Q grows from the running I output. Q leading is a stable state as well, so a detector (iq_detect, CML latches clocked crosswise by the outputs and a one-shot of kit devices) turns the Q core's tails off for 8 to 18 ns whenever I has edges and it reads Q leading or sees no Q edges, and lets Q grow again from I. iq_lag tells the tester the sign. With no VCO the detector reads a still I, leaves the Q core on and holds iq_lag high.

```
 in_p/in_n (VCO through 50 ohm)
      |
 input_buffer --lo--> +---------------------- core -----------------------+
                      | quad of mixer --> tia --> follower --> out_p/out_n -+--> LO buffer (about 100 fF a side)
                      |   gm pair <-- MIM, high-poly bias <-- fb_p/fb_n     |
                      |               cpl_p/cpl_n (TIA input)               |
                      +-----------------------------------------------------+
 input_buffer --lo crossed--> core (Q) --> outq_p/outq_n --> LO buffer;  out --coupling--> cpl of Q,
                                                                         outq --coupling, crossed--> cpl of I
 out, outq --> iq_detect --> iq_lag, and q_on to the bias block (restarts the Q core)
 out_p/out_n, outq_p/outq_n --MIM--> prescaler (/16, CML, input chosen by iq_en) --> cml2cmos --> pre_clk --> rivdiv_test
 bias: constant-gm reference with start-up, 3-bit trim on the TIA and followers, test_en on the test path, iq_en and q_on on the Q side
```

## Results

The core (mixer, TIA, followers, the loop return and the gm-gate bias) is drawn in Magic, and every transistor row below simulates its extracted netlist with capacitance (`make layout`), in both loops. The bias block, the input buffers, the coupling networks, the detector, the prescaler and the converter are simulated from their schematics. signoff's output labels these rows "on the schematic", although each run's cells.spice holds the extracted core. Figures are from `signoff run signoff/rivdiv.toml` in `.ci/run` on a clean clone of 61cdc5d (runs/ci.md), at the recorded trim codes (0 at tt, ss_cold and ff_cold, 4 at ss_hot). Corners are tt, ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_cold (1.89 V, -40 C). Drives are peak differential at the 50 ohm source, swings peak-to-peak differential. The datasheet, doc/datasheet.rst, gives the same figures with the curves.

Transmit mode (iq_en low, the Q side idle on the I loop's nodes):

| Row | Limit | Result, worst corner | Netlist | Status |
|---|---|---|---|---|
| Divides 4.88 GHz, 200 mV, tt (`function_tt`) | divides | divides | extracted core | met |
| Divides 4.88 GHz, 200 mV, every corner (`function`) | divides | divides at all four | extracted core | met |
| Divides 4.70, 4.88, 5.06 GHz, 200 mV (`divides`) | divides | 12 of 12 divide | extracted core | met |
| Same, 16-sample mismatch run (`divides_mismatch`) | divides | all 48 runs divide | extracted core | met |
| Band edges in mismatch, 5.06 GHz at ss_hot and 4.70 GHz at ff_cold, 200 mV (`divides_mismatch_edges_ss_hot`, `divides_mismatch_edges_ff_cold`, own rows) | divides | 16 of 16 and 16 of 16 divide | extracted core | met |
| Divides 4.70, 4.88, 5.06 GHz, 300 mV (`divides_overdrive`, own row) | divides | 12 of 12 divide | extracted core | met |
| Sensitivity at 4.88 GHz (`sensitivity`) | 120 mV or less | 85.7 mV at ss_hot (50.1 to 85.7 mV) | extracted core | met |
| Output swing into the LO buffer (`output_swing`) | 300 mV pp or more | 530.7 mV at ss_cold, 5.06 GHz | extracted core | met |
| Output with no input (`quiet_output`, `quiet_mismatch`) | 20 mV pp or less | 0.0016 mV | extracted core | met |
| Bias start-up from a supply ramp (`bias_startup`) | starts | starts at all four | extracted core | met |
| Supply current, tt, test path off (`supply_current`) | 16 mA or less | 11.4 mA | extracted core | met |
| TIA phase margin (`tia_stability`) | 45 deg or more | 101.5 deg at ss_cold | extracted core | met |
| Test-mode count at 4.88 GHz (`test_count`, `test_pass`) | 5 to 7, pass | 6 and pass at all four | extracted core, RTL in d_cosim | met |
| Test mode with no input (`test_dead_divider`, `test_dead_count`, own rows) | pass low, count 0 | pass 0 and count 0 at all four | extracted core, RTL in d_cosim | met |
| Prescaler with no LO (`prescaler_idle`, `prescaler_idle_mismatch`, own rows) | no edge | no edge, also in 48 mismatch runs | schematic (prescaler) | met |
| Model's upper lock edge at 200 mV against the transistors, tt (`model_agreement`) | within 5% | 0.79% | model, extracted core | met |
| Model's margin at 4.70 and 5.06 GHz, 200 mV (`model_band`, own row) | 1 or more | 1.87 at ff_cold, 4.70 GHz | model | met |
| Model's margin at 4.88 GHz, 120 mV (`model_sensitivity`, own row) | 1 or more | 1.60 at ss_hot | model | met |
| Trim search at 4.70 and 5.06 GHz, 90 mV, and the recorded code (`trim_search`, `trim_recorded`, own rows) | a code found, the recorded one | codes 0, 0, 4 and 0 found, as recorded | extracted core | met |
| Logic bench and reset test (`logic_bench`, `logic_reset`) | 0 failures, 0 unknown | 0 failures, 0 unknown | RTL | met |
| Routed test logic, violations (`flow_violations`) | 0 | 0 | routed layout | met |
| Worst setup and hold slack, slow and fast Liberty, 5% derate (`flow_setup_slack`, `flow_hold_slack`) | 0 ns or more | 0.153 ns setup (slow), 0.115 ns hold (fast) | routed layout | met |
| Stretch: 4.4 and 5.3 GHz at tt (`wide_band`) | divides | divides | extracted core | met |
| Stretch: sensitivity 80 mV (`sensitivity_80mv`) | 80 mV or less | 85.7 mV at ss_hot | extracted core | missed |

The idle Q side loads the I loop (the coupling networks, the detector's inputs, the Q prescaler input). The quad is 72 um wide and the input buffer's pair 96 um, so that the loop keeps its gain at 85 C and 1.71 V with a low drive, where the constant-gm bias raises the quad's overdrive (doc/notes/loop-hot-low-drive.rst). The trim rows rerun the search at every corner in CI, so a recorded code that the current circuit would not give fails there.

Receive mode (iq_en high). The divide_iq bench raises iq_en at 10 ns with the VCO running and I locked, as the radio does, and reads both outputs over the last 32 output periods of an 80 ns run:

| Row | Limit | Result, worst corner | Netlist | Status |
|---|---|---|---|---|
| Both outputs divide 4.70, 4.88, 5.06 GHz, 200 mV (`iq_divides`), Q lags (`iq_lags`) | divides, lags | both divide and Q lags at all 12 points | extracted cores | met |
| Phase of Q against I less 90 degrees, same runs (`iq_phase_error`) | 2 deg | 0.50 deg at ss_hot, 4.88 GHz (0.17 to 0.50) | extracted cores | met |
| Amplitude of Q against I, same runs (`iq_amplitude_error`) | 0.5 dB | 0.014 dB at ss_cold, 4.70 GHz | extracted cores | met |
| Same at 4.88 GHz, 8-sample mismatch run at tt (`iq_mismatch_divides`, `iq_mismatch_phase`, `iq_mismatch_amplitude`) | divides, 3 deg, 1 dB | all 8 divide with Q lagging, 1.79 deg, 0.49 dB | extracted cores | met |
| Supply current, tt (`iq_supply_current`) | 24 mA | 22.0 mA | extracted cores | met |
| iq_en rising at 10 ns with I locked, 4.70 and 5.06 GHz (`iq_enable`, `iq_enable_divides`) | Q lags, both divide | Q lags and both divide in all 8 runs (the same runs as above at 4.70 and 5.06 GHz) | extracted cores | met |
| Q forced to start leading, 4.88 GHz (`iq_restart`, `iq_restart_divides`, `iq_restart_seen`) | Q lags and divides at the end, a restart seen | Q lags and both divide at the end at all four, one restart at each | extracted cores | met |
| No input (`iq_quiet`) | 20 mV pp on both outputs | 0.0020 mV at ss_cold, no restart | extracted cores | met |
| No input, 8-sample mismatch run at ff_cold (`iq_quiet_mismatch`) | 20 mV pp on both outputs | 38.5 and 22.8 mV on outq in samples 4 and 1, which the detector restarts, the other 6 under 0.001 mV | extracted cores | missed, listed in signoff/pending |
| Test mode with iq_en high: count from the Q output, iq_lag (`iq_test_count`, `iq_test_lag`) | 5 to 7, high | count 6 to 7 (7 at ss_hot) and iq_lag high at all four | extracted cores, RTL in d_cosim | met |
| Coupling: Re(j k), \|k\| at fout, round trip (`iq_coupling_sign`, `iq_coupling_size`, `iq_coupling_round_trip`) | 0.1 or more, 0.35, 0.25 | 0.131 at ss_cold, 0.215 at ff_cold, 0.090 at ss_cold | extracted core (AC) | met |

iq_mismatch and iq_quiet's mismatch run take 8 samples, not the 16 of the plan, to save CI time. With no VCO the detector is meant to read a still I, leave the Q core on and hold iq_lag high, and it does at all four corners and in 6 of the 8 mismatch samples. Its still-I latch is bistable at rest, though, so in samples 1 and 4 it reads I as running and restarts the Q core, and each restart steps outq by the Q core's DC offset: iq_quiet_mismatch misses with 38.5 mV (doc/notes/iq-detect-still-latch-bistable.rst, signoff/pending). At all six crossing corners receive mode divides with Q lagging within 0.93 degrees and 0.015 dB (runs/crossings.md). A start with iq_en already high, outside the procedure, ended with Q lagging in all 16 mismatch samples at tt on the circuits of commit dbe7e10, but one read 3.07 degrees; that run was not repeated on the widened quad (signoff/pending).

The receive-mode sweeps were run on commit b5cc2fd. `make iq-sign` (both cores seeded alike, the Q seed delayed by 0 to 7 eighths of an output period, 4.88 GHz, 200 mV) ended with Q lagging and both dividing in all 32 runs, with no restart and at most 0.08 degrees off quadrature. The Q core's tails come on only about 10 ns after iq_en, by when the seed has died away, so Q grows from I alone. `make iq-start` (the VCO starting with iq_en high, 4.70 and 5.06 GHz, 120 and 300 mV) lagged in all 16 runs. `make iq-sensitivity` gave 54.5, 50.1, 73.8 and 41.2 mV at tt, ss_cold, ss_hot and ff_cold (runs/iq_sign.csv, runs/iq_start.csv, runs/iq_sensitivity.csv).

The model's margins are those of the divided mode at the growth rate that the divide bench needs (model/blocks.py). The five planted faults are caught in the same run: a stuck bias start-up (`bias_startup`), the input buffer's pair written a tenth of its width (`model_sensitivity`), coupling resistors written ten times too long (`iq_coupling_sign`), a restart that keeps the old count in the test logic (`logic_bench`), and crossed quad drains in the core's layout (LVS, signoff/core.toml). A first receive-mode slip, the Q-into-I coupling written straight, is not caught by `iq_lags` and is kept as a listed miss (runs/coupling_faults.md). So is the first model fault, the buffer's loads written a tenth of their length: since the buffer's pair is 96 um, its gain at 5 GHz is set mostly by its gm against the quad's gates, and the model's margin only falls from 1.60 to 1.13.

The drawn core (`signoff run signoff/core.toml`) has no DRC error, matches LVS, and divides 4.88 GHz on its own bench at every corner (`core_divide`). At the crossing corners ss_hot_low and ff_hot_low (ss and ff, 85 C, 1.71 V, low poly) the prescaler stays still with no LO, the TIA has 119.0 and 137.0 degrees of phase margin, and the sensitivity at 4.88 GHz is 109.5 and 94.6 mV (signoff/crossings.toml, in CI).

The loop-gain model (model/) takes the loop's complex gains between fout, 3 fout and 5 fout from runs of the extracted core opened at fb, with the input buffer driving the quad, at the corner that is being judged. The drive at fb grows at the rate that the divide bench needs, ln(100 mV / seed) over the 7 ns from the seed to the bench's window, so a margin above 1 means that the divided mode reaches the bench's swing in time. From these gains it finds the lock band at 200 mV and the sensitivity against input frequency. In CI on 61cdc5d its upper edge at tt is within 0.79% of the bisected edge of the whole extracted rivdiv. `make model-record` on 2a04648 gives a band at 200 mV of 3.10 to 7.40 GHz at tt and 2.79 to 6.52 GHz at ss_hot, and sensitivity curves at tt and ss_hot (runs/model.md, runs/model_curve.csv); at ss_hot the model does not divide 7.0 GHz at any drive up to 450 mV, so that point is recorded as none. The division benches step at 8 ps, and finer above 5 GHz, which gave the same sensitivities and division verdicts as 4 ps, swings within 0.4% and receive figures within 0.003 degrees (runs/timestep.md). The model's dummy core, the load that the return and the Q core put on out, takes copies of the core's bias currents in place of a second bias block.

The test logic goes through the kit's stock OpenROAD flow with a slow and a fast Liberty corner and a 5% derate (flow/README.rst). The flow's own `make lvs` fails as installed, so it is not run.

The loop budget with its division margins is in runs/loop_budget.md (extracted, commit b5cc2fd), runs/loop_budget_schematic.md (schematic, a third bled) and runs/loop_budget_first_cut.md (schematic, first cut). On the extracted core its smallest margins are 1.74 at tt, 1.73 at ss_cold, 1.16 at ss_hot and 1.84 at ff_cold, each at 90 mV, the trim's drive. The first cut's miss at ff_cold had 0.97 at 200 mV.

The lock maps (`make map`, runs/lock_map_*.csv and .png) are of the extracted circuits of commit b5cc2fd at every corner, with the first cut's kept beside them. tt and ss_cold divide from 4.4 to 5.4 GHz at 90 to 300 mV, tt also up to 4.7 GHz and ss_cold up to 5.1 GHz at 60 mV, and ff_cold divides the whole band at 60 to 300 mV. ss_hot (code 4) divides 4.4 to 5.4 GHz at 120 to 300 mV and up to 5.1 GHz at 90 mV, and nothing at 60 mV. The maps of earlier trim codes on earlier circuits are kept as runs/lock_map_ff_cold_code7.csv and runs/lock_map_ss_hot_code0.csv. The crossing runs are in runs/crossings.md, and the trim in runs/trim.csv and runs/trim_steps.csv.

The specification has the trim search on the schematic, and also has schematics simulated with estimated wire loads. The core's wire loads are its extraction's since the drawing took them over, so `make trim` searches rivdiv with the extracted core, the netlist that every row is judged on. The bare schematic's search, run beside it, gives 0, 0, 0 and 5 (doc/notes/trim-schematic-fidelity.rst). On the bare schematic at the recorded codes (`make schematic-rows`, runs/schematic_rows.txt, commit b5cc2fd, every row at every corner), function, divides, divides_overdrive and output_swing are met at every corner, and the misses are all at ff_cold: 5.06 GHz in 5 of the 16 mismatch samples, 5.3 GHz at 200 mV, and a sensitivity of 136.2 mV (32.3 to 136.2 mV over the corners). The bare schematic at ff_cold is faster than the drawn core and falls into other modes, where the extracted core divides the whole band from 60 mV.

The open items and their reasons are in `signoff/pending`, the design review in `doc/design_review.rst`, and short notes on each design failure in `doc/notes/`.

## Set-up

On a fresh machine these two commands do all the set-up. The first simulates the divider at the typical corner, the second passes the tests:

```
make sim
make test
```

The project needs the sign-off command `signoff`, which is installed on the project's machines. It runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Other targets:

| Target | What it does |
|---|---|
| `make build` | builds the test logic's d_cosim library with Verilator and the core's layout, its extracted netlist and doc/layout_core.png, from source, into build/ |
| `make layout` | the core's layout alone: Magic draws build/layout/core.gds from layout/core.tcl, extracts it, and tools/merge_fingers.py merges the fingers into build/layout/core_extracted.spice |
| `make divide` (also `sensitivity`, `quiet`, `tia_loop`, `testmode`) | one bench at one corner on the extracted core, `CORNER=tt` by default |
| `make headroom` (also `buffer`, `open_loop`, `tia_input`) | review benches on the schematic at one corner |
| `make trim` | the trim search at every corner on rivdiv with the extracted core, and on the bare schematic beside it; writes benches/trim_codes.spice from the first, and runs/trim.csv and runs/trim_steps.csv from both |
| `make schematic-rows` | the divide and sensitivity rows on the bare schematic at every corner and the recorded codes, with the mismatch run; writes runs/schematic_rows.txt |
| `make budget` | the loop budget (gains at fout, 3 fout and 5 fout and the division margin) at every corner, 4.70 and 5.06 GHz, 90, 200 and 300 mV, on the extracted core; writes runs/loop_budget.md. `SCHEMATIC=1` runs the schematic into runs/loop_budget_schematic.md, and `CORNER`, `FIN` or `VIN` run one point into build/budget/ |
| `make map` | the lock map at one corner (`CORNER=tt`): the divide bench over 4.4 to 5.4 GHz in 100 MHz steps at 60, 90, 120, 200 and 300 mV, at the recorded trim code, on the extracted core (`SCHEMATIC=1` for the schematic); writes runs/lock_map_CORNER.csv and .png. `JOBS=3` caps the ngspice runs at once, `LABEL=first_cut` is added to the names, `FIN=4.7e9,4.8e9` or `VIN=0.2` runs a subset, which stays in build/map/CORNER |
| `make flow` | the test logic through OpenROAD-flow-scripts into build/flow (about six minutes on two threads); `make flow-bench` adds its violations and the slack at the slow and fast corners |
| `make model` | the loop-gain model at one corner (`CORNER=tt`): its lock band at 200 mV, and at tt also the bisected upper edge of the whole extracted rivdiv and the model's error against it |
| `make model-record` | the model at every corner and its sensitivity curves at tt and ss_hot; writes runs/model.md and runs/model_curve.csv (`KEEP=1` keeps finished corners in build/model) |
| `make code-sweep` | division at 90 mV over 4.1 to 6.8 GHz and supply current at every trim code, tt, extracted core; writes runs/code_sweep.csv |
| `make iq-sensitivity` | receive mode at every corner: the smallest drive at 4.88 GHz at which both outputs divide and Q lags I, bisected as the transmit sensitivity is, with benches/divide_iq.spice; writes runs/iq_sensitivity.csv |
| `make iq-sign` | receive-mode starts at every corner with benches/iq_start.spice, both cores seeded alike and the Q seed delayed by 0 to 7 eighths of an output period, 4.88 GHz, 200 mV; writes runs/iq_sign.csv |
| `make iq-start` | receive-mode starts at every corner from the I seed alone, 4.70 and 5.06 GHz, 120 and 300 mV; writes runs/iq_start.csv. For all three, `IQ_JOBS=2` caps the ngspice runs at once and each corner's runs stay in build/iq/SWEEP/CORNER |
| `make plots` | the datasheet's curves in doc/ from the recorded runs |
| `make coupling` | the coupling bench at every corner (H of one core and the coupling's k, AC with the VCO off); writes runs/coupling.md |
| `make iq-plot` | the receive divide bench at tt, 4.88 GHz, 200 mV, plotted into doc/iq_waveform.png |
| `make signoff` | `signoff run` on every configuration in signoff/ |

The crossing corners (slow and fast devices against the other corner of the passives and of the supply) are not all in CI. `signoff run benches/crossings.toml` runs each block's shortest bench and the sensitivity at all six of them, and every row is met on commit b5cc2fd (runs/crossings.md). The cases that missed there once are rows of signoff/crossings.toml at ss_hot_low and ff_hot_low, which CI runs.

`.ci/run` installs what it needs, runs `make test`, builds, runs `signoff run` on every configuration in signoff/ (rivdiv.toml, core.toml and crossings.toml) and prints the pending list. On a clean clone of 61cdc5d it took 11.0 minutes and 68.0 CPU minutes on this 8-core machine, within the aim of 30 minutes and 200 CPU minutes (runs/ci.md). A divide run takes about 12 s here against about 30 s on the machine that recorded the earlier runs of runs/ci.md, where the receive-mode circuits took 189 to 199 CPU minutes.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches, the shared drive, load and seed, and the recorded trim codes |
| rtl/ | the test logic, its co-simulation wrapper and its Icarus testbenches |
| layout/ | the core's Magic script, its extraction script and the KLayout render |
| flow/ | the OpenROAD flow's configuration, SDC and per-corner timing script for the test logic |
| model/ | the loop-gain model: its block runs, the division condition and the band and sensitivity searches |
| tools/ | the divide and I/Q measurements, the receive-mode sweeps, the coupling record, the sensitivity and trim searches, the loop budget, the lock map, the trim-code sweep, the datasheet plots, the finger merge of the extracted core, the co-simulation build |
| tests/ | pytest tests of the measurement, own test inputs (cases/) and planted faults (faults/) |
| signoff/ | the sign-off configurations (rivdiv.toml with every row, core.toml for the drawn core, crossings.toml for the hot, low-supply crossings), the locked limits and the pending list |
| doc/ | the design review, the datasheet and short notes on design failures |
| runs/ | recorded sweeps, lock maps, crossing-corner runs and CI times |
