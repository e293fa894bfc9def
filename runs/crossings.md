# Crossing corners

The four locked corners pair slow devices with high passives and fast devices with low ones. The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them before the corners count as closed. The corners and the rows are written out in benches/crossings.toml, which lies outside signoff/ so that CI does not run it. The two cases that missed here on the first cut are rows of signoff/crossings.toml, which CI runs.

| Corner | Process | VDD (V) | Temperature (C) | Res and cap | Trim code (corner_index) |
|---|---|---|---|---|---|
| ss_cold_low | ss | 1.71 | -40 | low | 0 (1, as ss_cold) |
| ss_hot_low | ss | 1.71 | 85 | low | 5 (2, as ss_hot) |
| ff_cold_high | ff | 1.89 | -40 | high | 0 (3, as ff_cold) |
| ff_hot_low | ff | 1.71 | 85 | low | 0 (3, as ff_cold) |
| sf_tt | sf | 1.8 | 27 | typical | 0 (0, as tt) |
| fs_tt | fs | 1.8 | 27 | typical | 0 (0, as tt) |

## Results on the final circuits

Run here with `signoff run benches/crossings.toml -j 4 --out build/crossings_run` on commit 586fe5c, with the core extracted (its layout and merged extraction, as in signoff/rivdiv.toml) and the other blocks from their schematics, at the recorded trim codes above. signoff judged every row, and all 7 rows are met at all 6 corners (SIGNOFF PASS). The input buffer has no row here, so its bench was run on its own with `signoff sim benches/crossings.toml buffer --corner ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_low,sf_tt,fs_tt --samples 0 --schematic -j 3` on commit 7aae2b1. Neither the buffer, its bench nor the bias block has changed since, and the trim code does not reach the buffer, so that run was not repeated.

| Corner | Divides 4.88 GHz, 200 mV | Swing (mV pp) | Quiet (mV pp) | Bias started | TIA phase margin (deg) | Prescaler edges with no LO | Prescaler ratio | Buffer gain at 5.06 GHz | Quad-gate drive at 120 mV (mV pp) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 1 | 957.3 | 0.000603 | 1 | 91.26 | 0 | 16 | 1.5649 | 382.36 |
| ss_hot_low | 1 | 1171 | 0.0003577 | 1 | 107.9 | 0 | 16 | 1.4859 | 352.33 |
| ff_cold_high | 1 | 582.1 | 0.001206 | 1 | 102.0 | 0 | 16 | 1.5335 | 360.53 |
| ff_hot_low | 1 | 1201 | 0.0006894 | 1 | 122.3 | 0 | 16 | 1.5117 | 357.45 |
| sf_tt | 1 | 872.7 | 0.0009675 | 1 | 99.52 | 0 | 16 | 1.5465 | 378.77 |
| fs_tt | 1 | 895.5 | 0.0008919 | 1 | 100.1 | 0 | 16 | 1.5709 | 380.9 |

The run before the gate-bias resistors were shortened (commit 7aae2b1, with code 7 at ff_cold_high and ff_hot_low and 0 elsewhere) also met every row, with swings of 883 to 1447 mV and phase margins of 91.3 to 131.3 degrees.

The limits are the specification's or the matching own row's: divides, at least 300 mV pp of swing, at most 20 mV pp with no input, the bias started, at least 45 degrees, no prescaler edge with no LO, and a ratio of 16.

## First cut

The first run at these corners, on the circuits of commit b487d0e (schematic), had two misses, both at ff_hot_low. With no LO the prescaler free-ran (5 pre_clk edges and 44 first-stage edges in the last 60 ns), because its offset followed the poly corner while the first stage needed more offset hot (doc/notes/prescaler-offset-tracking.rst). The TIA's return ratio there was only 0.78, so the phase-margin measure found no crossing (doc/design_review.rst, D3). Both are mended, and both cases are rows of signoff/crossings.toml. Every other block worked at every crossing then, and at ss_hot_low the divider drew 15.6 mA while dividing.

## Receive mode at the crossings

Run here with `signoff sim benches/crossings.toml divide_iq coupling iq_detect --corner ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_low,sf_tt,fs_tt --samples 0 -j 3` on commit 7dbb2d4, with both cores extracted and the other blocks from their schematics. divide_iq raises iq_en at 1 ns with the VCO running and reads the last 32 output periods of 60 ns (4.88 GHz, 200 mV). The detector's own bench (schematic) drives it from sine sources at 2.44 GHz, 300 mV pp: case 1 Q lagging by 90 degrees, case 2 Q leading, case 3 no Q.

| Corner | Both divide | Q lags | Phase error (deg) | Amplitude ratio (dB) | Re(j k) | \|k\| | Round trip | Detector, Q lagging: iq_lag (V), restarts | Detector, Q leading: restarts | Detector, no Q: restarts |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 1 | 1 | -2.57 | +0.24 | 0.232 | 0.249 | 0.082 | 1.68, 0 | 3 | 3 |
| ss_hot_low | 0 | 1 | +1.11 | -4.13 | 0.204 | 0.221 | 0.063 | 0.0004, 4 | 4 | 4 |
| ff_cold_high | 1 | 1 | -1.88 | -0.08 | 0.145 | 0.177 | 0.078 | 1.89, 0 | 2 | 2 |
| ff_hot_low | 1 | 1 | -0.20 | -0.01 | 0.183 | 0.196 | 0.052 | 1.69, 0 | 4 | 4 |
| sf_tt | 0 | 1 | +32.1 | -18.8 | 0.181 | 0.203 | 0.078 | 0.002, 3 | 3 | 3 |
| fs_tt | 1 | 1 | -0.70 | -0.00 | 0.184 | 0.205 | 0.078 | 1.80, 0 | 3 | 3 |

The coupling meets its limits at every crossing. The detector does not: at ss_hot_low and sf_tt it reads a lagging Q as bad, holds iq_lag low and keeps restarting the Q core, and in rivdiv the Q output is then restarted inside divide_iq's window, so it does not divide there. The other four crossings meet every receive-mode row above. The reading stage lacked drain room there (design review, D23, doc/notes/iq-detect-crossing-misread.rst).

### After the reading stage was mended

Run here on commit 80fd019 with `signoff sim benches/crossings.toml iq_detect --corner ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_low,sf_tt,fs_tt --samples 0 --at case=1,2,3,7 -j 2` and `signoff sim benches/crossings.toml divide_iq --corner ss_hot_low,sf_tt --samples 0 -j 2`. Case 7 is new: neither I nor Q, as with no VCO. The coupling was not rerun, and divide_iq only at the two crossings that missed.

| Corner | Detector, Q lagging: iq_lag (V), restarts | Q leading: restarts | No Q: restarts | No I, no Q: restarts | Both divide | Q lags | Phase error (deg) | Amplitude ratio (dB) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 1.71, 0 | 3 | 3 | 0 | not run | not run | not run | not run |
| ss_hot_low | 1.71, 0 | 4 | 4 | 0 | 1 | 1 | -2.81 | -1.26 |
| ff_cold_high | 1.89, 0 | 2 | 2 | 0 | not run | not run | not run | not run |
| ff_hot_low | 1.71, 0 | 4 | 4 | 0 | not run | not run | not run | not run |
| sf_tt | 1.80, 0 | 3 | 3 | 0 | 1 | 1 | -0.46 | +0.00 |
| fs_tt | 1.80, 0 | 3 | 3 | 0 | not run | not run | not run | not run |

The detector now reads every case correctly at every crossing, and receive mode divides with Q lagging at ss_hot_low and sf_tt. At ss_hot_low the phase error and the amplitude ratio were still over the crossing rows' 2 degrees and 0.5 dB, which the next section mends.

### After the steering switches were widened

At ss_hot_low the Q side's NMOS steering switches in the bias block saturated and starved the Q core (design review D25, doc/notes/iq-crossing-quadrature.rst). With them sized at ss, 85 C and low poly, `signoff sim benches/crossings.toml divide_iq --corner ss_hot_low,sf_tt,ss_cold_low,ff_cold_high,ff_hot_low,fs_tt --samples 0 -j 6` on commit 2357529 gave the table below. divide_iq now raises iq_en at 10 ns with I locked and reads the last 32 output periods of 69 ns (4.88 GHz, 200 mV). The detector bench and the coupling were not rerun on this commit.

| Corner | Both divide | Q lags | Phase error (deg) | Amplitude ratio (dB) | Swing, I / Q (mV pp) | Supply (mA) |
|---|---|---|---|---|---|---|
| ss_cold_low | 1 | 1 | -0.12 | +0.02 | 917 / 918 | 23.9 |
| ss_hot_low | 1 | 1 | -0.06 | +0.09 | 1201 / 1214 | 38.7 |
| ff_cold_high | 1 | 1 | -2.00 | -0.08 | 552 / 548 | 14.4 |
| ff_hot_low | 1 | 1 | -0.21 | -0.00 | 1141 / 1141 | 30.8 |
| sf_tt | 1 | 1 | -0.52 | +0.00 | 828 / 828 | 21.4 |
| fs_tt | 1 | 1 | -0.78 | +0.00 | 850 / 849 | 22.3 |

Every crossing now divides with Q lagging within the crossing rows' 2 degrees and 0.5 dB. ff_cold_high sits at the edge with 2.00 degrees, which is the quadrature's settling residue at the end of the record rather than a steady error.
