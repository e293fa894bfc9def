# CI wall time

Each line is one run of `.ci/run` on a fresh clone on an 8-core development machine, with `CI=true` and an empty HOME. The runs up to 1efde34 were on one machine and the runs from 1f8c4a7 on another, about 2.5 times faster for the same divide run (about 12 s against 30 s). CPU minutes, where given, are the user plus system time of `.ci/run` and everything it started, from bash's `time`.

| Commit | Wall time | Verdict of signoff run |
|---|---|---|
| ba84248 | 1156 s | FAIL (ff_cold did not divide 4.88 GHz at 200 mV; bias start flag threshold) |
| 28bc976 | 1122 s | FAIL (ff_cold did not divide 4.70 GHz at 200 mV, then listed as pending) |
| 2fdb38e | 941 s | OPEN (every failure on the pending list; .ci/run exit 0) |
| 9dc1358 | 907 s | OPEN (every failure on the pending list; .ci/run exit 0) |
| fed4d99 | 1234 s | rivdiv FAIL (divides_overdrive missed at ff_cold, 4.70 GHz, 300 mV, not yet on the pending list); core PASS; crossings PASS |
| 76e5d22 | 1564 s | rivdiv OPEN (every failure on the pending list); core PASS; crossings PASS; .ci/run exit 0. The loop budget ran beside it at low priority, so this run was slower than fed4d99's |
| d09650b | 1443 s | rivdiv OPEN (every failure on the pending list); core PASS; crossings PASS; .ci/run exit 0. The core's own bench now takes the bias block's current bases |
| a2aaf37 | 1731 s | rivdiv OPEN (every failure on the pending list); core PASS; crossings PASS; .ci/run exit 0. Trim on the extracted core (codes 0, 0, 5, 0) and 0.55 um gate-bias resistors |
| 870cbeb | 1486 s | rivdiv OPEN (every failure on the pending list); core PASS; crossings PASS; .ci/run exit 0. Same circuits and figures as a2aaf37; its spec group took 1296 s against 1528 s, with nothing else running on the machine in either run |
| fa6c39a | 1749 s | rivdiv FAIL: every row met (26 of 26, the model, flow and test_dead_count rows among them), but the planted logic fault was not counted as caught, because the logic bench ended with an error on it instead of printing its failures as a figure; core PASS; crossings PASS; .ci/run exit 1 |
| 2cb0d48 | 1709 s | rivdiv PASS (26 of 26 rows, 3 of 3 planted faults caught); core PASS; crossings PASS; .ci/run exit 0. The logic row reads `make logic-figure`. The figures equal those of fa6c39a to the sixth digit |
| 3aea90d | 1778 s | rivdiv PASS (26 of 26 rows, 3 of 3 planted faults caught); core PASS; crossings PASS; .ci/run exit 0. After a review: the prescaler_bias bench takes the shared set-up, the sensitivity search uses the model's bisection, and three notes. Every figure equals that of 2cb0d48 to within 2 parts in a million |
| 194d2a7 | 3241 s, 332 CPU minutes | rivdiv FAIL: 43 of 48 rows met. The receive mode's mismatch run at tt (divide_iq with iq_en high from the start) ended with Q leading in 3 of 16 samples, iq_quiet_mismatch read up to 56 mV at ff_cold, and iq_test_lag printed no figure (its deck compared with the node vdd, not the supply's value); 4 of 4 planted faults caught; core PASS; crossings PASS; .ci/run exit 1. Other runs shared the machine (receive-mode sweeps, a solver trial, up to 6 more ngspice processes), so the wall time is long |
| 7dbb2d4 | 3412 s, 377 CPU minutes | rivdiv OPEN: 47 of 48 rows met, the one miss (iq_quiet_mismatch, 56.1 mV at ff_cold) on the pending list; 4 of 4 planted faults caught; core PASS; crossings PASS; .ci/run exit 0. Over the aim of 30 minutes and 200 CPU minutes. Up to 9 more ngspice processes of a mismatch check, a test-mode check and the crossing runs shared the machine for about 25 minutes of it |
| 8d33495 | 1672 s, 191 CPU minutes | rivdiv FAIL: 47 of 48 rows met; iq_mismatch_phase read 3.04 and 3.01 degrees in two of the 8 samples, whose phase was still settling at the end of the 69 ns record (design review D28); 4 of 4 planted faults caught; core PASS; crossings PASS; .ci/run exit 1. The first run with the division benches at 8 ps, the model's lighter open-loop deck, the paced no-input test benches, the changed detector and the widened steering switches |
| 7af5d78 | 1667 s, 196 CPU minutes | rivdiv FAIL: iq_mismatch_phase met at 2.66 degrees with the 80 ns record, but iq_restart at ss_cold gave no value, since ngspice failed on a last step of 1e-23 s at the stop time (design review D29); 4 of 4 planted faults caught; core PASS; crossings PASS; .ci/run exit 1 |
| faccbde | 1767 s, 199 CPU minutes | rivdiv PASS (48 of 48 rows, 4 of 4 planted faults caught); core PASS; crossings PASS; .ci/run exit 0. Nothing else ran on the machine |
| 1efde34 | 1627 s, 189 CPU minutes | rivdiv PASS (48 of 48 rows, 4 of 4 planted faults caught); core PASS; crossings PASS; .ci/run exit 0. Same benches and circuits as faccbde; the commits between change only docs, records, the pending list and the I/Q plot's title. Nothing else ran on the machine |
| 1f8c4a7 | 689 s, 72.5 CPU minutes | rivdiv OPEN: 49 of 50 rows met, the one miss (iq_quiet_mismatch, 38.5 mV at ff_cold, sample 4) on the pending list; 4 of 4 planted faults caught; core PASS; crossings PASS (now with the sensitivity at ss_hot_low and ff_hot_low); .ci/run exit 0. The widened quad and input buffer, the trim rows at every corner and the crossing sensitivity rows. No other simulation ran on the machine |
| 61cdc5d | 657 s, 68.0 CPU minutes | rivdiv OPEN: 49 of 50 rows met, the same miss on the pending list; 4 of 4 planted faults caught; core PASS; crossings PASS; .ci/run exit 0. Review mends in the model's curve, the trim bench and the lock map, and docs; every row's figure equals that of 1f8c4a7 to the fifth digit. No other simulation ran on the machine |

The runs of 1f8c4a7 and 61cdc5d took 689 and 657 s and 72.5 and 68.0 CPU minutes (user plus system), within the aim of 30 minutes and 200 CPU minutes; on 2 cores it would need about 40 to 60 minutes, within CI's two hours. Its new rows, the trim search at four corners (15 divide runs) and the sensitivity at two crossings, cost little against the whole. On the earlier machine, the run of faccbde was within the aim with little to spare in either: its wall time was 1767 s and its CPU time 198.8 minutes. The two runs before it, with a shorter receive record in the first, took 191 and 196 CPU minutes, and the run of 1efde34, on the same benches and circuits, 1627 s and 188.7 CPU minutes, so the same state varies by about 5%. At 199 CPU minutes a 2-core machine needs about 100 minutes, within CI's two hours. The commits after 1efde34 change only this record, the README and the closing figures.

## Where the CPU time goes

The receive mode doubled the cost of every run of the whole circuit and added its own rows, and the run of 7dbb2d4 took 377 CPU minutes. Four changes brought it under 200 (design review D27). The division benches step at 8 ps instead of 4 ps, finer above 5 GHz (runs/timestep.md). The model's open-loop deck feeds its dummy core from copies of the core's bias currents instead of a second bias block. The no-input runs of prescaler_idle and testmode step at up to 50 ps (runs/bench_time.md). The enable rows read the receive divide bench's own runs.

The split below is for the run of faccbde. Each run's wall time (from its deck to its log) was summed for each bench, 223 minutes over all simulated runs, and scaled by 0.83 so that the sum matches the measured 198.8 CPU minutes less the flow (8.3 minutes from its logs) and the tests, build and the two small configurations (4.8 minutes, measured apart on the same clone afterwards). These are estimates, not measured per bench.

| Bench | Runs | CPU minutes |
|---|---|---|
| divide | 106 | 54.0 |
| divide_iq | 20 | 26.4 |
| model_margin | 60 | 26.0 |
| model | 67 | 21.1 |
| testmode | 12 | 19.0 |
| sensitivity | 32 | 15.0 |
| quiet | 20 | 6.2 |
| iq_restart | 4 | 5.2 |
| prescaler_idle | 52 | 4.2 |
| iq_quiet | 12 | 2.5 |
| coupling, tia_loop | 8 | 0.6 |
| planted faults (quiet, model_margin, coupling) | 28 | 5.4 |
| flow | | 8.3 |
| tests, build, core and crossings configurations | | 4.8 |

iq_mismatch and iq_quiet's mismatch run still take 8 samples instead of 16.

## Release run

`signoff run CONFIG --release` was run on the same clean clone of 2cb0d48 right after its CI run, for signoff/core.toml, signoff/crossings.toml and signoff/rivdiv.toml in turn, with an empty HOME. All three ended in SIGNOFF PASS (rivdiv: spec 26 of 26, faults 3 of 3). The stretch row sensitivity_80mv is printed as missed (85.7 mV at ss_hot against 80 mV) and gates nothing. The lock check was not applicable there, because the clone has no ../shared/lock beside it.

## Where the time goes

In the run of 2cb0d48 signoff/core.toml took about 40 s and signoff/crossings.toml about 20 s. signoff/rivdiv.toml's spec group took 1374 s and its three planted faults 231 s. The divide decks now step at 4 ps, which halves a divide run against 2 ps (runs/timestep.md), and testmode runs 130 ns instead of 275 ns since the test path's bias settles within 30 ns. Those savings paid for the model and the flow. The model bench at tt (block runs for its band and a bisection of the transistors' upper edge) took 445 s of wall time, the twelve model_margin runs 960 s together, and the flow 625 s on two threads, all beside the other benches on a machine loaded to 13 processes on 8 cores. The planted input-buffer fault reruns model_sensitivity at four corners, and the bias fault the quiet bench at four corners. The wall time varied by about 15% between runs of the same commit before (1486 and 1731 s), so the 30-minute aim has little to spare.
