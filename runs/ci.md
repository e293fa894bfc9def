# CI wall time

Each line is one run of `.ci/run` on a fresh clone on the 8-core development machine, with `CI=true` and an empty HOME.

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

## Where the time goes

In the run of a2aaf37 the tests took 18 s and the build (Verilator library, Magic layout, extraction and finger merge) under a minute. signoff/core.toml (DRC, LVS, extraction, the core_divide row at four corners and the planted layout fault) took about 40 s and signoff/crossings.toml about 20 s. The rest is signoff/rivdiv.toml: its spec group took 1528 s (1370 s in the run of 76e5d22) and its planted bias fault 114 s. Most of the spec group is runs of the whole divider with the extracted core: 75 divide runs of 24 ns (the division rows, 48 of them in mismatch, the overdrive row and the stretch row), four sensitivity bisections of 8 runs each, and the eight testmode runs of 275 ns with the co-simulated logic, which are the longest. The finger merge keeps a divide run at about 1.2 times its schematic time, against 4.8 times with Magic's one device a finger. The same circuits took 1486 s in the run of 870cbeb, so the wall time varies by about 15% between runs. The slower run had 69 s to spare, so the model and flow rows still to come must bring time of their own down, most simply by a shorter testmode run once the prescaler's bias settles faster (pending prescaler_bias_settling).
