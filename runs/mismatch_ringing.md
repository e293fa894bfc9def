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
