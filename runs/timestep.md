# Time step of the division benches

The division benches (benches/divide.spice, divide_iq.spice, iq_restart.spice, iq_start.spice and the model's open_loop.spice) cap ngspice's step at `step_max`, set in benches/drive.spice to 8 ps, or to a 25th of the input period above 5 GHz (7.9 ps at 5.06 GHz, 5.2 ps at the 7.7 GHz edge that the model bisects, 4.4 ps at 9 GHz). Until this change the cap was 4 ps everywhere. Every run of these benches hits the cap at every step (a divide run at tt took 3126 time points over 24 ns, none rejected), so the run time follows the cap: a divide run at tt took 9349 Newton iterations against 18306 at 4 ps. benches/core_divide.spice of signoff/core.toml keeps its 4 ps. A fixed 8 ps cap would lose about 9% of the swing near the model's upper edge (the last paragraph below), which is why the cap follows the input period above 5 GHz.

The 4 ps figures below are from the CI run of 7dbb2d4 (runs/ci.md). The new figures are from `signoff sim signoff/rivdiv.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on the circuits of that commit, with the cap changed in scratch copies of the tree (divide and sensitivity with a fixed 8 ps cap, divide_iq and the model with `step_max`), and from `signoff sim signoff/rivdiv.toml divide --corner ss_hot,ff_cold` on the working tree of this change (the mismatch samples). Everything is on the extracted core, the other blocks from their schematics. A 6 ps cap was tried first on divide and sensitivity and gave the same sensitivities and swings within 0.2%.

## Divide bench, 200 mV

| Corner | fin (GHz) | Swing, 4 ps / 8 ps (mV pp) | Period error, 4 ps / 8 ps (%) |
|---|---|---|---|
| tt | 4.70 | 854.0 / 851.3 | 0.0048 / 0.0100 |
| tt | 4.88 | 818.4 / 816.0 | 0.0047 / 0.0114 |
| tt | 5.06 | 782.7 / 780.2 | 0.0030 / 0.0168 |
| ss_cold | 4.70 | 559.4 / 557.6 | 0.0061 / 0.0080 |
| ss_cold | 4.88 | 531.0 / 529.3 | 0.0065 / 0.0096 |
| ss_cold | 5.06 | 502.6 / 500.8 | 0.0118 / 0.0190 |
| ss_hot | 4.70 | 1002.0 / 998.7 | 0.0057 / 0.0117 |
| ss_hot | 4.88 | 943.8 / 940.5 | 0.0072 / 0.0149 |
| ss_hot | 5.06 | 884.2 / 880.5 | 0.0053 / 0.0222 |
| ff_cold | 4.70 | 949.1 / 946.0 | 0.0062 / 0.0115 |
| ff_cold | 4.88 | 921.6 / 918.2 | 0.0061 / 0.0144 |
| ff_cold | 5.06 | 894.1 / 891.2 | 0.0046 / 0.0203 |

Every point divided at both caps, and so did every 300 mV point of divides_overdrive and every point of wide_band (4.40 and 5.30 GHz). The swing falls by at most 0.4%, and the period error stays below 0.03% against the 1% of the divide criterion.

## Sensitivity at 4.88 GHz

| Corner | 4 ps (mV) | 8 ps (mV) |
|---|---|---|
| tt | 79.77 | 79.77 |
| ss_cold | 63.44 | 63.44 |
| ss_hot | 100.5 | 100.5 |
| ff_cold | 66.41 | 66.41 |

The bisections took the same steps and ended on the same drive at every corner.

## Mismatch samples

`divide --corner ss_hot,ff_cold` ran the 16 samples of every mismatch row at both corners, more than CI runs. Only the divides_mismatch_edges rows have 4 ps counterparts in CI.

| Corner, fin, 200 mV | 4 ps: divide, least swing, largest period error | 8 ps: divide, least swing, largest period error |
|---|---|---|
| ss_hot, 4.70 GHz | not in CI | 16 of 16, 968.8 mV, 0.0143% |
| ss_hot, 4.88 GHz | not in CI | 16 of 16, 909.1 mV, 0.0170% |
| ss_hot, 5.06 GHz | 16 of 16, 851.7 mV, 0.0144% | 16 of 16, 845.8 mV, 0.0123% |
| ff_cold, 4.70 GHz | 16 of 16, 883.4 mV, 0.0070% | 16 of 16, 880.0 mV, 0.0130% |
| ff_cold, 4.88 GHz | not in CI | 16 of 16, 854.6 mV, 0.0153% |
| ff_cold, 5.06 GHz | not in CI | 16 of 16, 829.1 mV, 0.0030% |

## Receive divide bench, 200 mV

| Corner | fin (GHz) | Phase error, 4 ps / 8 ps (deg) | Amplitude error, 4 ps / 8 ps (dB) |
|---|---|---|---|
| tt | 4.70 | 0.583 / 0.584 | 0.0073 / 0.0071 |
| tt | 4.88 | 0.586 / 0.586 | 0.0017 / 0.0015 |
| tt | 5.06 | 0.589 / 0.590 | 0.0038 / 0.0041 |
| ss_cold | 4.70 | 0.771 / 0.773 | 0.0041 / 0.0046 |
| ss_cold | 4.88 | 0.793 / 0.795 | 0.0154 / 0.0159 |
| ss_cold | 5.06 | 0.819 / 0.821 | 0.0266 / 0.0271 |
| ss_hot | 4.70 | 0.919 / 0.919 | 0.0177 / 0.0185 |
| ss_hot | 4.88 | 0.939 / 0.939 | 0.0275 / 0.0285 |
| ss_hot | 5.06 | 0.950 / 0.949 | 0.0368 / 0.0379 |
| ff_cold | 4.70 | 0.227 / 0.227 | 0.0160 / 0.0160 |
| ff_cold | 4.88 | 0.234 / 0.233 | 0.0149 / 0.0148 |
| ff_cold | 5.06 | 0.240 / 0.239 | 0.0138 / 0.0138 |

Both outputs divided and Q lagged at every point at both caps.

## Loop-gain model

The model's open-loop deck changed at the same time: its dummy core, which stands in for the load that the loop return and the Q core put on out, now takes copies of the core's bias currents (current-controlled sources on sensing sources in the core's bias lines) and shares vgm, in place of a second bias block, and the converter, which loads neither output, is left out. Run at 4 ps, this alone moved the six margins at tt and ss_hot by at most 0.3% (3.305 to 3.296 at tt, 4.70 GHz). The table gives both changes together.

| Corner | fin (GHz), drive (mV) | Margin, old deck at 4 ps / new deck with step_max |
|---|---|---|
| tt | 4.70, 200 | 3.305 / 3.298 |
| tt | 4.88, 120 | 1.815 / 1.802 |
| tt | 5.06, 200 | 3.093 / 3.053 |
| ss_cold | 4.70, 200 | 3.781 / 3.746 |
| ss_cold | 4.88, 120 | 2.173 / 2.158 |
| ss_cold | 5.06, 200 | 2.758 / 2.732 |
| ss_hot | 4.70, 200 | 2.716 / 2.689 |
| ss_hot | 4.88, 120 | 1.332 / 1.323 |
| ss_hot | 5.06, 200 | 2.19 / 2.164 |
| ff_cold | 4.70, 200 | 1.756 / 1.79 |
| ff_cold | 4.88, 120 | 1.792 / 1.812 |
| ff_cold | 5.06, 200 | 2.271 / 2.317 |

At tt the model's band went from 3.084 to 7.324 GHz to 3.075 to 7.315 GHz, the transistors' bisected edge stayed at 7.338 GHz (the same steps), and model_agreement went from 0.188% to 0.315% against its 5%.

## CPU

One divide run at tt, 4.88 GHz, 200 mV, took 46.5 s of user time at 4 ps alone on the machine, and 27.9 s at 8 ps with the machine loaded to about ten processes. One model_margin point took 117 s at 4 ps with the old deck, and the twelve points took 555 s together with the new deck and step_max.

## Earlier change, 2 ps to 4 ps

The divide decks (benches/divide.spice, and benches/core_divide.spice of signoff/core.toml) ran with `.tran 2p 24n`, which caps ngspice's step at 2 ps, and then with `.tran 4p 24n`. ngspice still shortens the step wherever its truncation error asks for it. A divide run at tt took 54 s with the cap at 2 ps and 25 s at 4 ps on the extracted core, when it ran alone with one other run beside it.

Both sets below are on the extracted core at the recorded trim codes. The 2 ps figures are from `signoff run signoff/rivdiv.toml` in `.ci/run` on a clean clone of 870cbeb. The 4 ps figures are from `signoff sim signoff/rivdiv.toml divide sensitivity --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on the working tree of fcdf942, whose circuits are those of 870cbeb. The mismatch runs were not repeated.

| Figure | Corner | 2 ps | 4 ps |
|---|---|---|---|
| Sensitivity at 4.88 GHz (mV) | tt | 67.89 | 67.89 |
| | ss_cold | 53.05 | 53.05 |
| | ss_hot | 85.7 | 85.7 |
| | ff_cold | 54.53 | 54.53 |
| Output swing at 5.06 GHz, 200 mV (mV pp) | tt | 848.9 | 848.2 |
| | ss_cold | 547.2 | 546.7 |
| | ss_hot | 966.8 | 966.0 |
| | ff_cold | 957.1 | 956.3 |
| Supply current at 4.88 GHz, 200 mV, tt (mA) | tt | 10.917 | 10.917 |

Every division verdict of the rows function, divides, divides_overdrive and wide_band at the twelve and two points was the same (all divide). The swing moves by under 0.1% at every row point. The bisections of the sensitivity took the same steps and ended on the same drive.

Near the upper band edge the coarser step matters more. At tt, 200 mV, 7.6 GHz (edge near 7.7 GHz) the swing was 213.6 mV at 2 ps, 209.4 mV at 4 ps and 191.7 mV at 8 ps, and all three divided (runs of the divide bench with the cap edited in a scratch copy). At that time the model's comparison with the transistors bisected that edge with the divide deck at 4 ps.
