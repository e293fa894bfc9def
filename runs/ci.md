# CI wall time

Each line is one run of `.ci/run` on a fresh clone on the 8-core development machine, with `CI=true` and an empty HOME.

| Commit | Wall time | Verdict of signoff run |
|---|---|---|
| ba84248 | 1156 s | FAIL (ff_cold did not divide 4.88 GHz at 200 mV; bias start flag threshold) |
| 28bc976 | 1122 s | FAIL (ff_cold did not divide 4.70 GHz at 200 mV, then listed as pending) |
| 2fdb38e | 941 s | OPEN (every failure on the pending list; .ci/run exit 0) |
| 9dc1358 | 907 s | OPEN (every failure on the pending list; .ci/run exit 0) |
| fed4d99 | 1234 s | rivdiv FAIL (divides_overdrive missed at ff_cold, 4.70 GHz, 300 mV, not yet on the pending list); core PASS; crossings PASS |
