# Return corner against lock ringing

Runs of 2026-12-21 on the extracted core of commit cbbba16 (gate-bias resistors 1.41 x 0.86 um, 476 ohm; return MIMs 12 x 12 um). Each case is a divide run that `signoff sim signoff/rivdiv.toml divide` wrote (build/sim/sscold_edge, build/sim/sshot_codes, build/sim/divide_ff_cold), copied, with one size edited in the extracted core of its cells.spice and fin, vin or trim_code edited in its run.sp, then run with ngspice and judged with tools/divides.py. These are exploratory runs on edited copies of the extracted netlist, not a drawn layout. The chosen change was then drawn, extracted and run through signoff (runs/trim.csv, CI).

Period error is the largest error of one output period from 8 to 24 ns against 2/fin (the divide row allows 1%).

| Case | Corner, code | fin, drive | As drawn (0.86 um) | RB 0.50 um | RB 1.50 um | MIM 11 x 11 | MIM 10 x 10 | MIM 9 x 9 |
|---|---|---|---|---|---|---|---|---|
| ringing | ss_cold, 0 | 5.06 GHz, 200 mV | divides, 0.92% | divides, 0.11% | fails, 7.3% | divides, 0.11% | divides, 0.009% | divides, 0.001% |
| ringing | ss_cold, 0 | 5.10 GHz, 200 mV | fails, 1.15% | divides, 0.13% | | divides, 0.14% | divides, 0.009% | divides, 0.0005% |
| ringing | ss_hot, 4 | 5.06 GHz, 300 mV | divides, 0.94% | divides, 0.12% | | | divides, 0.018% | divides, 0.003% |
| ringing | ss_hot, 3 | 5.06 GHz, 300 mV | fails, 1.13% | | | | | |
| trim gain | ss_hot, 4 | 5.06 GHz, 90 mV | divides | fails (202 mV, still growing) | | fails (13 mV) | fails (0.6 mV) | fails (0.3 mV) |
| trim gain | ss_hot, 5 | 5.06 GHz, 90 mV | | divides, 399 mV | | fails (293 mV) | | |
| trim gain | ss_hot, 7 | 5.06 GHz, 90 mV | | | | | fails (10 mV) | |
| ringing | ss_hot, 5 | 5.06 GHz, 300 mV | | divides, 0.10% | | divides, 0.14% | | |
| 3 fout | ff_cold, 0 | 4.70 GHz, 300 mV | divides | divides, 0.002% | | | divides, 0.002% | divides, 0.002% |

A smaller return MIM damps the ringing best but costs the loop gain that ss_hot needs at 90 mV: with 10 x 10 um no code up to 7 divides 5.06 GHz there. A shorter gate-bias resistor damps it almost as well and leaves ss_hot one code above the drawn core's. The drawn fix is 1.41 x 0.55 um (about 0.4 kohm), since the kit generator's 0.5 um body fails Magic's P+ poly.1a rule.

## The map that found it

`make map CORNER=ss_cold JOBS=3` on the extracted core of commit cbbba16 (code 0), before the change. Its CSV was later overwritten by the after-fix map of the same name, so the points above 4.8 GHz at 120 to 300 mV are typed here from that run's output.

| fin (GHz) | 120 mV | 200 mV | 300 mV |
|---|---|---|---|
| 4.9 | divides, 0.46% | divides, 0.30% | divides, 0.26% |
| 5.0 | divides, 0.45% | divides, 0.60% | divides, 0.37% |
| 5.1 | divides, 0.65% | fails, 1.15% | divides, 0.48% |
| 5.2 | divides, 0.37% | fails, 1.64% | divides, 0.66% |
| 5.3 | divides, 0.22% | fails, 1.77% | fails, 1.27% |
| 5.4 | divides, 0.13% | fails, 1.86% | fails, 1.93% |

At 90 mV every point from 4.4 to 5.4 GHz divided with under 0.013% period error, and the swing at 200 mV was 545 to 590 mV.
