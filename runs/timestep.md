# Time step of the divide benches

The divide decks (benches/divide.spice, and benches/core_divide.spice of signoff/core.toml) ran with `.tran 2p 24n`, which caps ngspice's step at 2 ps, and now run with `.tran 4p 24n`. ngspice still shortens the step wherever its truncation error asks for it. A divide run at tt took 54 s with the cap at 2 ps and 25 s at 4 ps on the extracted core, when it ran alone with one other run beside it.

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

Near the upper band edge the coarser step matters more. At tt, 200 mV, 7.6 GHz (edge near 7.7 GHz) the swing was 213.6 mV at 2 ps, 209.4 mV at 4 ps and 191.7 mV at 8 ps, and all three divided (runs of the divide bench with the cap edited in a scratch copy). The model's comparison with the transistors bisects that edge with the divide deck at 4 ps.
