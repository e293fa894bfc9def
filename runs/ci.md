# CI wall time

Each line is one run of `.ci/run` on a fresh clone on the 8-core development machine, with `CI=true` and an empty HOME. CPU minutes, where given, are the user plus system time of `.ci/run` and everything it started, from bash's `time`.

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

The commits after 7dbb2d4 change only the README, the datasheet, the design review, notes, the records in runs/, comments in signoff/rivdiv.toml, the wording of signoff/pending's rows and two own pending rows (crossing_detect, iq_start_mismatch) that no configuration reads, so the run of 7dbb2d4 stands for them. No whole CI run was made on the last commit.

## Receive mode's cost

The receive mode was added on top of the run of 3aea90d (1778 s and about 161 CPU minutes). Its idle Q side sits on every transmit run, and it makes a 24 ns divide run about twice as long. On copies of one divide deck at tt run side by side, the detector alone took about 30% of the run, the Q core and its buffer about 15%, and the rest of the Q side (coupling networks and Q bias mirrors) the remainder of the roughly 40% that the whole Q side costs. The receive rows add about 60 CPU minutes, chiefly divide_iq (20 runs of 60 ns), the start and restart benches (12 runs of 60 and 80 ns) and the test mode with iq_en high (4 runs). The quiet and test-mode benches were shortened and KLU adopted (runs/bench_time.md), and iq_mismatch and iq_quiet's mismatch run take 8 samples instead of 16. Even so the run of 7dbb2d4 took 377 CPU minutes, so a 2-core machine would need about three hours, over CI's two hours. Per bench, each run's wall time in that run (from its deck to its log) was summed, 493 minutes over all simulated runs, and scaled by 0.69 so that the sum matches the measured CPU time less about 35 minutes of tests, build, flow and logic; these are estimates, not measured per bench: divide 106 runs, about 101 CPU minutes; model and model_margin 127 runs, about 98; divide_iq, iq_settle and iq_restart 32 runs, about 58; sensitivity 4 bisections of 8 runs, about 31; testmode 12 runs, about 24; prescaler_idle 52 runs, about 20; quiet and iq_quiet 32 runs, about 7; coupling and tia_loop under 1; the flow about 19 on two threads. This is on the pending list.

## Release run

`signoff run CONFIG --release` was run on the same clean clone of 2cb0d48 right after its CI run, for signoff/core.toml, signoff/crossings.toml and signoff/rivdiv.toml in turn, with an empty HOME. All three ended in SIGNOFF PASS (rivdiv: spec 26 of 26, faults 3 of 3). The stretch row sensitivity_80mv is printed as missed (85.7 mV at ss_hot against 80 mV) and gates nothing. The lock check was not applicable there, because the clone has no ../shared/lock beside it.

## Where the time goes

In the run of 2cb0d48 signoff/core.toml took about 40 s and signoff/crossings.toml about 20 s. signoff/rivdiv.toml's spec group took 1374 s and its three planted faults 231 s. The divide decks now step at 4 ps, which halves a divide run against 2 ps (runs/timestep.md), and testmode runs 130 ns instead of 275 ns since the test path's bias settles within 30 ns. Those savings paid for the model and the flow. The model bench at tt (block runs for its band and a bisection of the transistors' upper edge) took 445 s of wall time, the twelve model_margin runs 960 s together, and the flow 625 s on two threads, all beside the other benches on a machine loaded to 13 processes on 8 cores. The planted input-buffer fault reruns model_sensitivity at four corners, and the bias fault the quiet bench at four corners. The wall time varied by about 15% between runs of the same commit before (1486 and 1731 s), so the 30-minute aim has little to spare.
