# Run time of the quiet, testmode and prescaler_idle benches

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

## Prescaler idle and testmode with no input

Both benches sit still for most of their run when nothing drives them, yet prescaler_idle capped every step at 5 ps (`tran 5p 100n 0 5p`, 20038 steps) and testmode at 10 ps whatever the drive. prescaler_idle now runs `tran 5p 100n 0 50p` (2045 steps). testmode takes the 50 ps cap when vin is 0 and keeps `tran 2p 130n 0 10p` for any drive, chosen in its control block from a `.csparam` of vin, so the 200 mV rows run exactly the deck they ran before.

The old figures are from the tree of commit 7c05daf, the new ones from the working tree of this change. Commands, each run once on both trees:

- `signoff sim signoff/rivdiv.toml prescaler_idle --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1`
- `signoff sim signoff/rivdiv.toml prescaler_idle --corner tt,ss_hot,ff_cold -j 1` (the three corner runs and the 16 samples of prescaler_idle_mismatch at each)
- `signoff sim signoff/rivdiv.toml testmode --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1` (200 mV, 0 mV and the receive-mode point at each corner)
- `signoff sim signoff/crossings.toml prescaler_idle -j 1` (ff_hot_low)

The prescaler is simulated from its schematic and the core is the extracted one.

### Why a plain cap

A growing mode of the circuit grows under trapezoidal steps of any size, but more slowly than in the circuit when the step is long against its period. For a mode at angular frequency w and step h the growth rate drops by the factor 1 + (w h / 2)^2. The fastest free-running first stage we have seen toggles at 1.9 GHz, where a 50 ps step costs about 8% of the growth rate and a 1 ns step a factor of 37. The step must stay bounded from the first kick to the end of the count, which is nearly the whole run in both benches, so a cap does the job and a pacing sine buys nothing. We tried one anyway, on copies of the tt run decks.

| Step control, tt | prescaler_idle steps, CPU | testmode 0 mV steps, CPU |
|---|---|---|
| old cap (5 ps, 10 ps) | 20038, 19.8 s | 13251, 88.1 s |
| 50 ps cap | 2045, 3.2 s | 3006, 19.3 s |
| 1 ns cap and a 4 GHz sine on a node of its own (from 0 in prescaler_idle, from 30 ns in testmode) | 2973, 5.2 s | 6777, 60.1 s |
| 1 ns cap, truncation error alone | 170, 1.6 s | 657, 6.9 s |

Each run in this table had one other run of ours beside it, so its CPU time is rougher than those under Run time below. The sine held the step to at most 49 ps in prescaler_idle but to 29 ps in the whole rivdiv, so it costs more than the plain cap there. The 1 ns cap still caught the zero-offset prescaler below, but we did not take it, for the reason above.

### A free-running prescaler is still caught

In scratch copies of the tree the first stage was made to free-run with no LO. With no offset, Xrbiasn and Xrbiasqn of circuits/prescaler.spice were tied to bias_hi instead of bias_lo. With a reduced offset, Xmreplica_lo3 to Xmreplica_lo6 were removed, so one replica faces two instead of six. Every run is at tt.

| Scratch prescaler | Bench | Old cap | 50 ps cap |
|---|---|---|---|
| no offset | prescaler_idle, pre_edges and stage1_edges | 14 and 114 | 14 and 114 |
| no offset | testmode, 0 mV, done, count, pass | 1, 10, 0 | 1, 9, 0 |
| no offset | testmode, 0 mV, iq_en high, done, count, pass | 1, 10, 0 | 1, 9, 0 |
| one replica against two | prescaler_idle, pre_edges and stage1_edges | 9 and 64 | 8 and 65 |
| one replica against three | prescaler_idle, pre_edges and stage1_edges | 0 and 0 | 0 and 0 |

The no-offset runs are `signoff sim` of prescaler_idle at tt and of testmode at tt with `--at vin=0` on the scratch tree, with the old and then the new decks. The other two rows are `ngspice -b` on copies of the tt run deck with the replicas removed from its cells.spice and signoff's .spiceinit beside it. One replica against two free-runs at 1.1 GHz, the weaker case, and is caught at both caps. One against three holds at both.

### Figures on the real circuit

| Corner | pre_edges, old / new | stage1_edges, old / new | Steps, old / new |
|---|---|---|---|
| tt | 0 / 0 | 0 / 0 | 20038 / 2045 |
| ss_cold | 0 / 0 | 0 / 0 | 20038 / 2045 |
| ss_hot | 0 / 0 | 0 / 0 | 20038 / 2045 |
| ff_cold | 0 / 0 | 0 / 0 | 20038 / 2045 |
| ff_hot_low (signoff/crossings.toml) | 0 / 0 | 0 / 0 | 20038 / 2045 |

All 48 samples of prescaler_idle_mismatch printed pre_edges 0 and stage1_edges 0 with both decks, and spec/values.csv is the same file for both runs. The new runs took 2045 or 2046 steps.

The chain starts from its balanced operating point and falls into one of its held states, and which one depends on roundoff, so on the step. In 14 of the 56 runs above (tt, ss_cold and ff_cold of the corner command, tt and ff_cold again in the mismatch command, 8 of the 48 samples, and ff_hot_low) the first stage or pre_clk came to rest in the other state. The held first-stage difference kept its size to five digits (0.34034 V at tt, 0.37813 V at ss_cold, 0.40675 V at ss_hot, 0.32224 V at ff_cold). No row reads pre_clk_max, stage1_min or stage1_max, which show it.

| Corner, drive | done, count, pass, iq_lag, old / new | Steps, old / new |
|---|---|---|
| tt, 200 mV | 1, 6, 1, 0 / 1, 6, 1, 0 | 13264 / 13264 |
| ss_cold, 200 mV | 1, 6, 1, 0 / 1, 6, 1, 0 | 13247 / 13247 |
| ss_hot, 200 mV | 1, 6, 1, 0 / 1, 6, 1, 0 | 13260 / 13260 |
| ff_cold, 200 mV | 1, 6, 1, 0 / 1, 6, 1, 0 | 13762 / 13762 |
| tt, 0 mV | 1, 0, 0, 0 / 1, 0, 0, 0 | 13251 / 3006 |
| ss_cold, 0 mV | 1, 0, 0, 0 / 1, 0, 0, 0 | 13249 / 3023 |
| ss_hot, 0 mV | 1, 0, 0, 0 / 1, 0, 0, 0 | 13255 / 3003 |
| ff_cold, 0 mV | 1, 0, 0, 0 / 1, 0, 0, 0 | 13247 / 3004 |
| tt, 200 mV, iq_en high | 1, 6, 1, 1 / 1, 6, 1, 1 | 13283 / 13283 |
| ss_cold, 200 mV, iq_en high | 1, 6, 1, 1 / 1, 6, 1, 1 | 13249 / 13249 |
| ss_hot, 200 mV, iq_en high | 1, 6, 1, 1 / 1, 6, 1, 1 | 13264 / 13264 |
| ff_cold, 200 mV, iq_en high | 1, 6, 1, 1 / 1, 6, 1, 1 | 14295 / 14295 |

The driven runs took the same number of steps as before at every point.

### Run time

User CPU time of one run at tt, from `/usr/bin/time ngspice -b run.sp` on copies of the run decks that signoff wrote above, with signoff's .spiceinit beside them. The old and new run of each bench ran side by side and nothing else of ours.

| Bench, run at tt | Old | New |
|---|---|---|
| prescaler_idle | 21.2 s | 3.3 s |
| testmode, 0 mV | 61.3 s | 18.8 s |

The `signoff sim` commands above took 60.0 s of user time against 13.9 s for the four prescaler_idle corners, 1008.7 s against 151.8 s for the 51 runs of the mismatch command, and 1387.0 s against 1052.7 s for the twelve testmode points. Eight of those twelve are unchanged, so most of the testmode difference is the load of the shared machine. CI runs prescaler_idle 52 times in signoff/rivdiv.toml and once in signoff/crossings.toml, and testmode's 0 mV point 4 times. At the rates of the mismatch command and of the tt runs above that is about 15 and 3 CPU minutes less a CI run. A whole CI run has not been made on this change.

## Solver options

The runs above keep `abstol=1e-9 klu`. KLU in place of Sparse gave the same vout_pp_mv to six digits on one divide run at tt and took a fifth less time, so it is in every configuration.

bypass=1 was tried on the twelve corner points of the divide bench (4.70, 4.88 and 5.06 GHz, 200 mV, every corner) with `signoff sim signoff/rivdiv.toml divide --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2` on the tree of commit ce5a92b, against the same points of the CI run of 194d2a7. Every point divided both ways, but the swing moved by up to 0.9% (943.9 against 935.8 mV at ss_hot, 4.88 GHz) and the largest period error rose from 0.003 to 0.012% to 0.008 to 0.021%, which is the solver's noise in the figure that the ringing rows judge. That is far more than the time step's change (runs/timestep.md), so bypass was not adopted. The sensitivity bisections of that run were stopped before they finished and were not compared.
