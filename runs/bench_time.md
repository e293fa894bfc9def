# Run time of the quiet and testmode benches

Every run below is on the extracted core at the recorded trim codes, with the bias block, input buffers, coupling networks, detector, prescaler and converter from their schematics (signoff labels the rows "on the schematic", but each run's cells.spice holds the extracted core). The old figures are from `signoff sim signoff/rivdiv.toml quiet --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, `signoff sim signoff/rivdiv.toml quiet --corner ff_cold` (for the 16 samples) and `signoff sim signoff/rivdiv.toml testmode --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on commit 4263642, the new ones from `signoff sim signoff/rivdiv.toml quiet` (every corner and the 16 ff_cold samples) and the same testmode command on the working tree of this change. All ran with `-j 2` on the shared 8-core machine and with the same working copy of circuits/iq_detect.spice, which is not yet committed.

## Quiet bench

The bench ramps the supply from 0 over 1 us, waits for the bias to start, kicks the loop with the seed and reads the output over the 50 ns after the kick. It ran `.tran 50p 2.05u`, which caps every step at 50 ps, so ngspice took 41333 steps, of which only about 1000 fall after the kick. A run at tt took 228 s of CPU.

The ramp and start-up now run with a 10 ns cap, and the truncation error alone sets the step there (about 500 steps at tt). From the kick on, a 4 GHz sine on a node of its own steers the step to at most 41.7 ps (1616 steps over the 50 ns). The deck prints that longest step as `step_max_ps`, and prints `vout_pp_mv = -1`, which fails quiet_output and quiet_mismatch, if any step after the kick is over 50 ps. We did not use breakpoints (a PWL source with a point every 50 ps), because ngspice falls back to backward Euler for the first step after every breakpoint, and with that step near 12 ps each breakpoint takes about 2% off the amplitude of a 2.4 GHz oscillation.

The supply ramp is the same 1 us ramp from 0. The kick moved from 2 us to 3 us, because at ss_cold the bias was still settling at 2 us (doc/notes/quiet-bias-read-early.rst). The settling times below are from scratch copies of the run decks with the kick at 4 us.

| Corner | Supply current over 2 mA at | vgm within 0.1 mV from | Supply current within 0.1% from |
|---|---|---|---|
| tt | 1.10 us | 1.77 us | 1.69 us |
| ss_cold | 1.57 us | 2.30 us | 2.08 us |
| ss_hot | 1.10 us | 1.98 us | 1.82 us |
| ff_cold | 1.10 us | 1.66 us | 1.73 us |

| Corner | vout_pp_mv, old / new | bias_started, old / new | vgm_v, old / new | ivdd_ma, old / new |
|---|---|---|---|---|
| tt | 0.000891 / 0.000891 | 1 / 1 | 1.08212 / 1.08208 | 11.283 / 11.283 |
| ss_cold | 0.001090 / 0.001276 | 1 / 1 | 1.03808 / 1.06126 | 7.832 / 7.893 |
| ss_hot | 0.000653 / 0.000659 | 1 / 1 | 1.14466 / 1.14488 | 13.504 / 13.507 |
| ff_cold | 0.000545 / 0.000544 | 1 / 1 | 0.99719 / 0.99716 | 11.623 / 11.623 |

At ss_cold the new figures differ because the old bench read the bias 0.3 us before it had settled, and the output's residue of the kick follows the bias. The new deck with the kick back at 2 us (`--at seed_time=2e-6`) gives the old figures within 0.5% at every corner, so the stepping alone does not move them.

| Corner | vout_pp_mv, old / new at 2 us | vgm_v, old / new at 2 us | ivdd_ma, old / new at 2 us |
|---|---|---|---|
| tt | 0.000891 / 0.000888 | 1.08212 / 1.08212 | 11.283 / 11.283 |
| ss_cold | 0.001090 / 0.001090 | 1.03808 / 1.03853 | 7.832 / 7.834 |
| ss_hot | 0.000653 / 0.000652 | 1.14466 / 1.14467 | 13.504 / 13.504 |
| ff_cold | 0.000545 / 0.000543 | 0.99719 / 0.99719 | 11.623 / 11.623 |

The 16 ff_cold samples of quiet_mismatch (`signoff sim signoff/rivdiv.toml quiet --corner ff_cold` on commit 4263642 against the new run above) all started and stayed quiet with both decks. ff_cold settles by 1.7 us, so vgm moved by at most 0.03 mV and the current not at all. vout_pp_mv moved by up to 7% (sample 1), at about 0.5 uV. It is the residue of the kick read at the step points, which now fall on other instants, and it lies four orders below the 20 mV limit.

| ff_cold sample | vout_pp_mv, old / new | bias_started, old / new | vgm_v, old / new | ivdd_ma, old / new |
|---|---|---|---|---|
| 1 | 0.000551 / 0.000514 | 1 / 1 | 1.00916 / 1.00913 | 11.790 / 11.790 |
| 2 | 0.000569 / 0.000575 | 1 / 1 | 0.99889 / 0.99886 | 11.756 / 11.756 |
| 3 | 0.000528 / 0.000545 | 1 / 1 | 1.01490 / 1.01487 | 12.026 / 12.026 |
| 4 | 0.000529 / 0.000546 | 1 / 1 | 0.98785 / 0.98782 | 11.626 / 11.626 |
| 5 | 0.000564 / 0.000544 | 1 / 1 | 1.00628 / 1.00625 | 11.911 / 11.911 |
| 6 | 0.000588 / 0.000593 | 1 / 1 | 0.99523 / 0.99520 | 11.420 / 11.420 |
| 7 | 0.000607 / 0.000599 | 1 / 1 | 0.99257 / 0.99254 | 11.381 / 11.381 |
| 8 | 0.000531 / 0.000536 | 1 / 1 | 1.01078 / 1.01075 | 12.136 / 12.136 |
| 9 | 0.000593 / 0.000585 | 1 / 1 | 1.00322 / 1.00319 | 11.482 / 11.482 |
| 10 | 0.000540 / 0.000553 | 1 / 1 | 1.00014 / 1.00011 | 11.739 / 11.739 |
| 11 | 0.000553 / 0.000551 | 1 / 1 | 0.99084 / 0.99081 | 11.796 / 11.796 |
| 12 | 0.000533 / 0.000542 | 1 / 1 | 1.00452 / 1.00449 | 11.430 / 11.430 |
| 13 | 0.000550 / 0.000553 | 1 / 1 | 0.98281 / 0.98278 | 11.375 / 11.375 |
| 14 | 0.000524 / 0.000522 | 1 / 1 | 1.00420 / 1.00417 | 11.824 / 11.824 |
| 15 | 0.000584 / 0.000577 | 1 / 1 | 0.99351 / 0.99348 | 11.230 / 11.230 |
| 16 | 0.000543 / 0.000551 | 1 / 1 | 1.00806 / 1.00803 | 11.700 / 11.700 |

With the planted fault tests/faults/bias_startup_stuck.patch applied to a copy of the tree, `signoff sim signoff/rivdiv.toml quiet --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on the new deck printed bias_started 0 at all four corners (supply current 0.018 to 0.019 mA, vgm 0.37 to 0.40 V), so bias_startup fails as before. quiet_output failed too (307 to 369 mV), since an unbiased output has nothing to damp the kick.

## Testmode bench

The bench runs 130 ns with the logic in d_cosim. The test logic opens its window on the third clk_ref edge after start (45 ns), closes it at 85 ns and raises done two reference periods later, near 125 ns, so the record cannot be shortened without changing the reference or the logic. The test path's bias settles 14 to 29 ns after test_en, and the window already opens 15 ns after that. The step cap went from 5 ps to 10 ps (`tran 2p 130n 0 10p`), which halves the steps (26253 to 13262 at tt, 200 mV). A 20 ps cap took fewer steps (11068) but more CPU than 10 ps at tt (148 s against 118 s in scratch runs), because the truncation error then rejects steps.

| Corner, drive | done, count, pass at 5 ps | done, count, pass at 10 ps |
|---|---|---|
| tt, 200 mV | 1, 6, 1 | 1, 6, 1 |
| ss_cold, 200 mV | 1, 6, 1 | 1, 6, 1 |
| ss_hot, 200 mV | 1, 6, 1 | 1, 6, 1 |
| ff_cold, 200 mV | 1, 6, 1 | 1, 6, 1 |
| every corner, 0 mV | 1, 0, 0 | 1, 0, 0 |

The count depends on where the pre_clk edges fall against the clk_ref edges that open and close the window (45.051 and 85.051 ns, at half the supply). The table gives the nearest pre_clk rising edge on either side of each, at 5 ps / 10 ps, from the records of the runs in the table above, which ran a copy of the deck with one added `write` line. Every edge moved by about 1 ps, and the nearest one is 0.67 ns from a window edge.

| Corner, 200 mV | Before opening | After opening | Before closing | After closing |
|---|---|---|---|---|
| tt | -1.716 / -1.715 ns | 4.842 / 4.842 ns | -2.372 / -2.371 ns | 4.186 / 4.187 ns |
| ss_cold | -4.789 / -4.789 ns | 1.769 / 1.769 ns | -5.444 / -5.443 ns | 1.114 / 1.114 ns |
| ss_hot | -4.797 / -4.796 ns | 1.760 / 1.761 ns | -5.453 / -5.452 ns | 1.105 / 1.106 ns |
| ff_cold | -0.673 / -0.672 ns | 5.884 / 5.885 ns | -1.329 / -1.328 ns | 5.229 / 5.229 ns |

With no input the last pre_clk edge came at 18.7 ns or earlier at every corner, at either cap.

## Run time

User CPU time of one run at tt, from `/usr/bin/time ngspice -b run.sp` on copies of the run decks that signoff wrote, with signoff's .spiceinit beside them (doc/notes/scratch-deck-spiceinit.rst). Each old run ran beside one new run and nothing else of ours, on the shared machine.

| Bench, run at tt | Old | New |
|---|---|---|
| quiet | 228 s | 14.5 s |
| testmode, 200 mV | 239 s | 118 s |

The `signoff sim` commands above took 882 s of user time for the four old quiet runs and 364 s for all twenty new ones (four corners and the 16 ff_cold samples), and 1466 s against 838 s for the eight testmode runs. CI runs the quiet bench 24 times (with the planted start-up fault) and testmode 8 times, so these two changes should save about 95 CPU minutes of a CI run. A whole CI run has not been made on this change.

## Solver options

The runs above keep `abstol=1e-9 klu`. KLU in place of Sparse gave the same vout_pp_mv to six digits on one divide run at tt and took a fifth less time, so it is in every configuration.

bypass=1 was tried on the twelve corner points of the divide bench (4.70, 4.88 and 5.06 GHz, 200 mV, every corner) with `signoff sim signoff/rivdiv.toml divide --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2` on the tree of commit ce5a92b, against the same points of the CI run of 194d2a7. Every point divided both ways, but the swing moved by up to 0.9% (943.9 against 935.8 mV at ss_hot, 4.88 GHz) and the largest period error rose from 0.003 to 0.012% to 0.008 to 0.021%, which is the solver's noise in the figure that the ringing rows judge. That is far more than the time step's change (runs/timestep.md), so bypass was not adopted. The sensitivity bisections of that run were stopped before they finished and were not compared.
