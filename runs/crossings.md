# Crossing corners

The four locked corners pair slow devices with high passives and fast devices with low ones. The specification's ranges also allow the crossings below, so each block's shortest bench is run at each of them before the corners count as closed. The corners and the rows are written out in benches/crossings.toml, which lies outside signoff/ so that CI does not run it. The cases that missed here once are rows of signoff/crossings.toml, which CI runs: the prescaler with no LO, the TIA's phase margin and the sensitivity at 4.88 GHz, at ss_hot_low and ff_hot_low.

| Corner | Process | VDD (V) | Temperature (C) | Res and cap | Trim code (corner_index) |
|---|---|---|---|---|---|
| ss_cold_low | ss | 1.71 | -40 | low | 0 (1, as ss_cold) |
| ss_hot_low | ss | 1.71 | 85 | low | 4 (2, as ss_hot) |
| ff_cold_high | ff | 1.89 | -40 | high | 0 (3, as ff_cold) |
| ff_hot_low | ff | 1.71 | 85 | low | 0 (3, as ff_cold) |
| sf_tt | sf | 1.8 | 27 | typical | 0 (0, as tt) |
| fs_tt | fs | 1.8 | 27 | typical | 0 (0, as tt) |

## Results

Run here with `signoff run benches/crossings.toml -j 8 --out build/crossings_run` on commit b5cc2fd, with the core extracted in both loops (its layout and merged extraction, as in signoff/rivdiv.toml) and the other blocks from their schematics, at the trim codes above. signoff judged every row, and all 19 rows are met at all 6 corners (SIGNOFF PASS). The limits are the specification's or the matching own row's.

Transmit mode, 4.88 GHz, 200 mV unless named:

| Corner | Divides | Swing (mV pp) | Sensitivity (mV) | Quiet (mV pp) | Bias started | TIA phase margin (deg) | Prescaler edges with no LO | Prescaler ratio |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 1 | 932 | 54.5 | 0.00062 | 1 | 104.1 | 0 | 16 |
| ss_hot_low | 1 | 1242 | 109.5 | 0.0004 | 1 | 119.0 | 0 | 16 |
| ff_cold_high | 1 | 568 | 48.6 | 0.0015 | 1 | 117.1 | 0 | 16 |
| ff_hot_low | 1 | 1177 | 94.6 | 0.00068 | 1 | 137.0 | 0 | 16 |
| sf_tt | 1 | 857 | 63.4 | 0.0011 | 1 | 113.6 | 0 | 16 |
| fs_tt | 1 | 871 | 62.0 | 0.001 | 1 | 113.9 | 0 | 16 |

Receive mode (divide_iq: iq_en raised at 10 ns with I locked, the last 32 output periods of 80 ns, 4.88 GHz, 200 mV), the coupling (AC of one core, VCO off) and the detector's own bench (schematic, sine sources at 2.44 GHz and 300 mV pp; case 1 Q lagging by 90 degrees, case 2 Q leading, case 3 no Q):

| Corner | Both divide | Q lags | Phase error (deg) | Amplitude error (dB) | Re(j k) | \|k\| | Round trip | Case 1: iq_lag (V), restarts | Case 2: restarts | Case 3: restarts |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 1 | 1 | 0.09 | 0.0096 | 0.215 | 0.230 | 0.073 | 1.71, 0 | 3 | 3 |
| ss_hot_low | 1 | 1 | 0.00 | 0.0006 | 0.192 | 0.206 | 0.058 | 1.71, 0 | 4 | 4 |
| ff_cold_high | 1 | 1 | 0.93 | 0.0143 | 0.137 | 0.168 | 0.071 | 1.89, 0 | 2 | 2 |
| ff_hot_low | 1 | 1 | 0.10 | 0.0024 | 0.172 | 0.184 | 0.047 | 1.71, 0 | 4 | 4 |
| sf_tt | 1 | 1 | 0.29 | 0.0086 | 0.171 | 0.191 | 0.070 | 1.80, 0 | 3 | 3 |
| fs_tt | 1 | 1 | 0.35 | 0.0057 | 0.171 | 0.191 | 0.070 | 1.80, 0 | 3 | 3 |

The input buffer has no row here, so its bench was run on its own with `signoff sim benches/crossings.toml buffer --corner ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_low,sf_tt,fs_tt --samples 0 --schematic -j 3` on the same circuits (schematic core, so its gate load has no wires):

| Corner | Buffer gain at 5.06 GHz | Buffer pole (GHz) | Quad-gate drive at 120 mV (mV pp) |
|---|---|---|---|
| ss_cold_low | 1.52 | 4.75 | 371 |
| ss_hot_low | 1.44 | 4.62 | 343 |
| ff_cold_high | 1.33 | 4.12 | 301 |
| ff_hot_low | 1.41 | 4.97 | 345 |
| sf_tt | 1.41 | 4.33 | 345 |
| fs_tt | 1.43 | 4.25 | 343 |

## Earlier misses

Each was mended, and its case stays a row here or in signoff/crossings.toml.

- First cut (commit b487d0e): at ff_hot_low the prescaler free-ran with no LO, because its offset followed the poly corner (design review C1, doc/notes/prescaler-offset-tracking.rst), and the TIA's return ratio was 0.78, so the phase-margin measure found no crossing (C2).
- Receive mode (commit 7dbb2d4): at ss_hot_low and sf_tt the detector read a lagging Q as bad and kept restarting the Q core, for lack of drain room in its reading stage (D23, doc/notes/iq-detect-crossing-misread.rst).
- Commit 80fd019: at ss_hot_low Q settled 2.81 degrees off quadrature and 1.26 dB low, because the Q side's steering switches in the bias block saturated (D25, doc/notes/iq-crossing-quadrature.rst).
- Commit d0733b0: at 85 C and 1.71 V the loop lacked gain at low drive, and the sensitivity was 192.6 mV at ss_hot_low and 134.7 mV at ff_hot_low (D31, doc/notes/loop-hot-low-drive.rst).
