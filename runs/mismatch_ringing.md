# Lock ringing with mismatch at ss_hot

Runs of 2026-12-21. Every figure is from the extracted core (`make layout`), either as signoff simulated it or on a copy of one of its runs with one size edited. The cause and the fix are in doc/notes/core-mismatch-ringing.rst.

Period error is the largest error of one output period over the divide bench's window (32 output periods from 8 ns) against 2/fin, as tools/divides.py prints it, and the divide rows allow 1%. All runs are at ss_hot, code 5, 5.06 GHz and 200 mV unless a column says otherwise.

## Draws before the change

Extracted core of commit aec44fa (gate-bias resistors 1.41 x 0.55 um, 461 ohm at ss 85 C), from `signoff sim signoff/rivdiv.toml divide --corner ss_hot --samples 16 [--seed N] --at fin=5.06e9 --out /tmp/ring/sN -j 2`. `--at fin` replaces the rows' own fin, so each run is the nominal circuit at 200 and 300 mV and 16 samples at 200 mV. Seed 1 gives samples 10001 to 10016, and no seed gives samples 1 to 16, the draw of the new row divides_mismatch_edges_ss_hot.

| Draw | Samples that divide | Three largest period errors | Worst sample |
|---|---|---|---|
| no seed | 16 of 16 | 0.087, 0.103, 0.119% | 11 |
| seed 1 | 16 of 16 | 0.174, 0.281, 0.353% | 10001 |
| seed 2 | 16 of 16 | 0.149, 0.177, 0.221% | 20010 |
| seed 3 | 16 of 16 | 0.125, 0.162, 0.191% | 30001 |

The nominal circuit gave 0.068% at 200 mV and 0.141% at 300 mV. None of these four draws reproduced the miss of 1.17%, which came from another draw. The worst sample here, 10001, rings the same way (a 0.5 GHz tone of 5.5 mV from 6 to 12 ns, decaying at 0.25/ns), so it served for the edited copies.

## Edited copies of sample 10001

Each case is the run folder of sample 10001 that signoff wrote, copied with its .spiceinit, with one size edited in the extracted core of its cells.spice, or trim_code, fin or vin edited in its run.sp, then run with ngspice and judged with tools/divides.py. The envelope columns give the largest period error in 2 ns bins of the same record, and the decay rate is taken between the bins at 8 and 14 ns. These are exploratory runs on edited copies of the extracted netlist, not a drawn layout.

| Case | Period error | 8 to 10 ns | 10 to 12 ns | 14 to 16 ns | Decay | Swing |
|---|---|---|---|---|---|---|
| as drawn, 1.41 x 0.55 um (461 ohm) | 0.353% | 0.354% | 0.268% | 0.078% | 0.25/ns | 949 mV |
| gate-bias 2.85 x 2.0 um (430 ohm) | 0.115% | 0.161% | 0.061% | 0.016% | 0.38/ns | 942 mV |
| gate-bias 2.85 x 1.6 um (376 ohm) | 0.017% | 0.015% | 0.007% | at the floor | | 938 mV |
| gate-bias 2.85 x 1.6 um, code 6 | 0.014% | 0.017% | at the floor | | | 973 mV |
| TIA low-pass 7 x 7 um (98 fF) | 0.234% | 0.297% | 0.142% | 0.036% | 0.35/ns | 837 mV |
| return MIM 11 x 11 um | 0.036% | 0.041% | 0.012% | at the floor | | 950 mV |
| code 4 | 0.324% | 0.357% | 0.264% | 0.094% | 0.22/ns | 905 mV |
| code 6 | 0.255% | 0.258% | 0.175% | 0.045% | 0.29/ns | 980 mV |

The floor of this figure, with 4 ps steps, is about 0.003%. The return MIM was not taken, because 11 x 11 um with the earlier 476 ohm resistors already failed ss_hot's 90 mV trim at codes 4 and 5 (runs/return_corner.md).

## Cost at the trim's drive

The nominal ss_hot run at 5.06 GHz, copied with vin = 0.09 V, the trim's drive, and one size edited as above. Growth is that of the output's peak-to-peak swing per 1 ns bin from 3 to 8 ns.

| Case | Code | Divides | Swing in the window | Growth |
|---|---|---|---|---|
| as drawn (461 ohm) | 5 | yes | 406 mV | 0.37/ns |
| 2.85 x 2.0 um (430 ohm) | 5 | yes | 371 mV | 0.30/ns |
| 2.85 x 2.0 um (430 ohm) | 6 | yes | 448 mV | |
| 2.85 x 1.8 um (403 ohm) | 5 | no, the mode grew too late for the window | 311 mV | 0.22/ns |
| 2.85 x 1.6 um (376 ohm) | 5 | yes, barely | 111 mV | 0.14/ns |
| 2.85 x 1.6 um (376 ohm) | 6 | no, the mode grew too late for the window | 379 mV | |

At 4.70 GHz and 90 mV all three resistor sizes divided at code 5 (693, 681 and 672 mV). 376 ohm damps best but leaves ss_hot's upper edge at 90 mV to chance, so the drawn change is 2.85 x 2.0 um.

## After the change

Extracted core of the drawn change (gate-bias resistors 2.85 x 2.0 um), `make layout`.

| Run | Command (all `signoff sim signoff/rivdiv.toml ... -j 1`) | Before (1.41 x 0.55 um) | After (2.85 x 2.0 um) |
|---|---|---|---|
| new row, ss_hot, no seed | `divide --corner ss_hot --samples 16 --at fin=5.06e9` | 16 of 16, worst 0.119% (sample 11) | 16 of 16, worst 0.094% (sample 3) |
| seed 1, ss_hot | `divide --corner ss_hot --samples 16 --seed 1 --at fin=5.06e9` | 16 of 16, worst 0.353% (sample 10001) | 16 of 16, worst 0.115% (sample 10003); sample 10001 0.079% |
| nominal ss_hot, 5.06 GHz | same runs | 0.068% at 200 mV, 0.141% at 300 mV | 0.021% at 200 mV, 0.040% at 300 mV |
| new row, ff_cold, no seed | `divide --corner ff_cold --samples 16 --at fin=4.70e9` | not run | 16 of 16, worst 0.0068% |
| divides_mismatch, tt | `divide --corner tt --samples 16` | 48 of 48 (runs/ci.md) | 48 of 48, worst 0.0059% |

The rows at every corner, from `signoff sim signoff/rivdiv.toml divide sensitivity --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1`, and the model's rows from `signoff sim signoff/rivdiv.toml model_margin --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1`. The figures before are those of the CI run of 3aea90d in README.md, which gives only the worst corner of most rows.

| Row | tt | ss_cold | ss_hot | ff_cold | Before, worst |
|---|---|---|---|---|---|
| function, divides, divides_overdrive, wide_band | divide | divide | divide | divide | divide |
| sensitivity (mV) | 67.9 | 54.5 | 85.7 | 57.5 | 85.7 at ss_hot (53.1 to 85.7) |
| output_swing, smallest of 4.70 to 5.06 GHz (mV) | 842.2 | 543.1 | 965.2 | 947.2 | 546.7 at ss_cold |
| supply_current at tt (mA) | 11.0 | | | | 11.0 |
| model_band, 4.70 GHz, 200 mV | 3.98 | 5.10 | 3.26 | 1.76 | 1.81 at ff_cold |
| model_band, 5.06 GHz, 200 mV | 3.89 | 3.42 | 2.57 | 2.34 | |
| model_sensitivity, 4.88 GHz, 120 mV | 2.12 | 2.64 | 1.50 | 1.92 | 1.53 at ss_hot |

The largest period error of any of these divide runs is 0.109%, at ss_cold and 5.3 GHz (wide_band). At ss_cold and 5.06 GHz, the point that rang in D12, it is 0.051%.

The trim bench at each corner (`signoff sim signoff/rivdiv.toml trim --corner C --samples 0 -j 1`, the extracted search of make trim) keeps the recorded codes. make trim itself was not rerun, since the codes did not move, so runs/trim.csv still holds the search of the earlier core.

| Corner | Code | Swing at 4.70 / 5.06 GHz, 90 mV, before | After |
|---|---|---|---|
| tt | 0 | 790 / 678 mV | 784 / 671 mV |
| ss_cold | 0 | 541 / 461 mV | 538 / 457 mV |
| ss_hot | 5 | 695 / 410 mV | 688 / 373 mV |
| ff_cold | 0 | 972 / 902 mV | 962 / 894 mV |

At ss_hot codes 0 to 4 still fail 5.06 GHz at 90 mV, code 4 with 76 mV of swing against 266 mV before.

`signoff run signoff/core.toml -j 1` on the drawn change: DRC, LVS and the core's own bench (core_divide at every corner) pass, and the planted fault is caught. The core's area is 10339 um2.

Sample 10001 on the drawn change rings at 0.55 GHz and decays at 0.42/ns (largest period error in the 2 ns bins: 0.114% from 8 ns, 0.038% from 10 ns, 0.009% from 14 ns), against 0.25/ns on the earlier core. The quiet, tia_loop, testmode and prescaler rows, the faults of signoff/rivdiv.toml, the lock maps and the loop budget were not rerun on the change.
