# Crossing corners

The four locked corners pair slow devices with high passives and fast devices with low ones. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, on the schematic, before the corners are counted as closed. The circuits and benches are those of commit b487d0e. The corners are written out in benches/crossings.toml, which lies outside signoff/ so that CI does not run it, and no row reads these runs. Every bench was run alone with `signoff sim`, `--samples 0` and its own `--out` folder.

| Corner | Process | VDD (V) | Temperature (C) | Res and cap | Trim code (corner_index) |
|---|---|---|---|---|---|
| ss_cold_low | ss | 1.71 | -40 | low | 0 (1, as ss_cold) |
| ss_hot_low | ss | 1.71 | 85 | low | 1 (2, as ss_hot) |
| ff_cold_high | ff | 1.89 | -40 | high | 0 (3, as ff_cold) |
| ff_hot_low | ff | 1.71 | 85 | low | 0 (3, as ff_cold) |
| sf_tt | sf | 1.8 | 27 | typical | 0 (0, as tt) |
| fs_tt | fs | 1.8 | 27 | typical | 0 (0, as tt) |

The benches and what each must show:

| Bench | Block | Must show |
|---|---|---|
| divide, 4.88 GHz, 200 mV | core and the whole loop | divides = 1 and vout_pp_mv of 300 or more |
| quiet | bias start-up and the quiet output | vout_pp_mv of 20 or less and bias_started = 1 |
| tia_loop | the TIA's shunt-feedback loop | phase_margin_deg of 45 or more |
| buffer (with `--schematic`) | the input buffer | no row; its gain and quad-gate drive are recorded |
| prescaler_idle | prescaler and converter with no LO | no edge (pre_edges = 0, stage1_edges = 0) |
| prescaler | prescaler and converter with a 300 mV, 2.44 GHz LO | divides by 16 (ratio = 16) |

The prescaler bench is the shortest one that has the prescaler and cml2cmos divide an LO (100 ns, ideal 50 uA bias), so the testmode bench (275 ns of the whole circuit with the co-simulated logic) was not run.

## Results

Each figure is the schematic's, as signoff printed it for the command in its row (a range a..b where the deck printed two values).

| Corner | Bench | Command | Figures printed | Works | Row |
|---|---|---|---|---|---|
| ss_cold_low | divide | `signoff sim benches/crossings.toml divide --corner ss_cold_low --samples 0 --at fin=4.88e9 --at vin=0.2 --out build/crossings/ss_cold_low/divide` | vout_pp=0.87092, ivdd=-0.011198, out_cm_v=0.39859, vout_pp_mv=870.92, ivdd_ma=11.198, divides=1, period_error_pct=0.0004844, phase_drift_pct=0.00345, swing_mv=874.5 | divides | met |
| ss_cold_low | quiet | `signoff sim benches/crossings.toml quiet --corner ss_cold_low --samples 0 --out build/crossings/ss_cold_low/quiet` | vout_pp=5.9825e-07, vgm_v=1.1403, ivdd=-0.011133, vout_pp_mv=0.00059825, ivdd_ma=11.133, bias_started=1 | still, bias started | met |
| ss_cold_low | tia_loop | `signoff sim benches/crossings.toml tia_loop --corner ss_cold_low --samples 0 --out build/crossings/ss_cold_low/tia_loop` | loop_gain_dc=1.4194, unity_hz=9.4459e+08, unity_phase=-58.495, unity_ghz=0.94459, phase_margin_deg=121.5 | stable | met |
| ss_cold_low | buffer | `signoff sim benches/crossings.toml buffer --corner ss_cold_low --samples 0 --schematic --out build/crossings/ss_cold_low/buffer` | gain_dc=1.7867, gain_5ghz=1.6218, pole_hz=1.0256e+10, pole_ghz=10.256, lo_pp=0.37967, lo_pp_mv=379.67 | drives the quad, 380 mV pp | no row |
| ss_cold_low | prescaler_idle | `signoff sim benches/crossings.toml prescaler_idle --corner ss_cold_low --samples 0 --out build/crossings/ss_cold_low/prescaler_idle` | pre_clk_max=8.0318e-10, stage1_min=0.22998, stage1_max=0.22998, pre_edges=0, stage1_edges=0 | stays still | met |
| ss_cold_low | prescaler | `signoff sim benches/crossings.toml prescaler --corner ss_cold_low --samples 0 --out build/crossings/ss_cold_low/prescaler` | t_first=5.072e-08, t_last=9.6622e-08, pre_freq_mhz=152.5, ratio=16, edges=8, high_time=2.2518e-08, i_pre=-0.0018176, i_c2c=-0.00015419, duty_pct=49.056, i_test_ma=1.8176, i_c2c_ma=0.15419, lo_cin_ff=14.587, lo_rin_kohm=23.799, i_off_ua=0.00023162, pre_clk_off_mv=8.0318e-07 | divides by 16 | met |
| ss_hot_low | divide | `signoff sim benches/crossings.toml divide --corner ss_hot_low --samples 0 --at fin=4.88e9 --at vin=0.2 --out build/crossings/ss_hot_low/divide` | vout_pp=1.0315, ivdd=-0.0156, out_cm_v=0.37437, vout_pp_mv=1031.5, ivdd_ma=15.6, divides=1, period_error_pct=0.004602, phase_drift_pct=0.04062, swing_mv=1034 | divides | met |
| ss_hot_low | quiet | `signoff sim benches/crossings.toml quiet --corner ss_hot_low --samples 0 --out build/crossings/ss_hot_low/quiet` | vout_pp=5.6676e-07, vgm_v=1.2423, ivdd=-0.01575, vout_pp_mv=0.00056676, ivdd_ma=15.75, bias_started=1 | still, bias started | met |
| ss_hot_low | tia_loop | `signoff sim benches/crossings.toml tia_loop --corner ss_hot_low --samples 0 --out build/crossings/ss_hot_low/tia_loop` | loop_gain_dc=1.1671, unity_hz=6.1699e+08, unity_phase=-39.517, unity_ghz=0.61699, phase_margin_deg=140.48 | stable | met |
| ss_hot_low | buffer | `signoff sim benches/crossings.toml buffer --corner ss_hot_low --samples 0 --schematic --out build/crossings/ss_hot_low/buffer` | gain_dc=1.7128, gain_5ghz=1.5426, pole_hz=9.9288e+09, pole_ghz=9.9288, lo_pp=0.36545, lo_pp_mv=365.45 | drives the quad, 365 mV pp | no row |
| ss_hot_low | prescaler_idle | `signoff sim benches/crossings.toml prescaler_idle --corner ss_hot_low --samples 0 --out build/crossings/ss_hot_low/prescaler_idle` | pre_clk_max=5.7505e-07, stage1_min=-0.1803, stage1_max=-0.1803, pre_edges=0, stage1_edges=0 | stays still | met |
| ss_hot_low | prescaler | `signoff sim benches/crossings.toml prescaler --corner ss_hot_low --samples 0 --out build/crossings/ss_hot_low/prescaler` | t_first=5.0009e-08, t_last=9.591e-08, pre_freq_mhz=152.5, ratio=16, edges=8, high_time=2.2489e-08, i_pre=-0.0018311, i_c2c=-0.00015808, duty_pct=48.993, i_test_ma=1.8311, i_c2c_ma=0.15808, lo_cin_ff=14.111, lo_rin_kohm=24.36, i_off_ua=0.029423, pre_clk_off_mv=0.00057505 | divides by 16 | met |
| ff_cold_high | divide | `signoff sim benches/crossings.toml divide --corner ff_cold_high --samples 0 --at fin=4.88e9 --at vin=0.2 --out build/crossings/ff_cold_high/divide` | vout_pp=0.51312, ivdd=-0.0067711, out_cm_v=0.76984, vout_pp_mv=513.12, ivdd_ma=6.7711, divides=1, period_error_pct=0.0005469, phase_drift_pct=0.003029, swing_mv=516.4 | divides | met |
| ff_cold_high | quiet | `signoff sim benches/crossings.toml quiet --corner ff_cold_high --samples 0 --out build/crossings/ff_cold_high/quiet` | vout_pp=1.2461e-06, vgm_v=0.92672, ivdd=-0.0067356, vout_pp_mv=0.0012461, ivdd_ma=6.7356, bias_started=1 | still, bias started | met |
| ff_cold_high | tia_loop | `signoff sim benches/crossings.toml tia_loop --corner ff_cold_high --samples 0 --out build/crossings/ff_cold_high/tia_loop` | loop_gain_dc=1.0215, unity_hz=1.7225e+08, unity_phase=-14.762, unity_ghz=0.17225, phase_margin_deg=165.24 | stable | met |
| ff_cold_high | buffer | `signoff sim benches/crossings.toml buffer --corner ff_cold_high --samples 0 --schematic --out build/crossings/ff_cold_high/buffer` | gain_dc=1.879, gain_5ghz=1.6149, pole_hz=8.3536e+09, pole_ghz=8.3536, lo_pp=0.36357, lo_pp_mv=363.57 | drives the quad, 364 mV pp | no row |
| ff_cold_high | prescaler_idle | `signoff sim benches/crossings.toml prescaler_idle --corner ff_cold_high --samples 0 --out build/crossings/ff_cold_high/prescaler_idle` | pre_clk_max=1.89, stage1_min=-0.50929, stage1_max=-0.50929, pre_edges=0, stage1_edges=0 | stays still | met |
| ff_cold_high | prescaler | `signoff sim benches/crossings.toml prescaler --corner ff_cold_high --samples 0 --out build/crossings/ff_cold_high/prescaler` | t_first=5.234e-08, t_last=9.8241e-08, pre_freq_mhz=152.5, ratio=16, edges=8, high_time=2.2583e-08, i_pre=-0.0018718, i_c2c=-0.00016255, duty_pct=49.198, i_test_ma=1.8718, i_c2c_ma=0.16255, lo_cin_ff=16.782, lo_rin_kohm=18.055, i_off_ua=0.0038418, pre_clk_off_mv=2.61e-05 | divides by 16 | met |
| ff_hot_low | divide | `signoff sim benches/crossings.toml divide --corner ff_hot_low --samples 0 --at fin=4.88e9 --at vin=0.2 --out build/crossings/ff_hot_low/divide` | vout_pp=1.0928, ivdd=-0.014368, out_cm_v=0.50463, vout_pp_mv=1092.8, ivdd_ma=14.368, divides=1, period_error_pct=0.001291, phase_drift_pct=0.01837, swing_mv=1094 | divides | met |
| ff_hot_low | quiet | `signoff sim benches/crossings.toml quiet --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low/quiet` | vout_pp=6.4157e-07, vgm_v=1.1075..1.1076, ivdd=-0.014361, vout_pp_mv=0.00064157, ivdd_ma=14.361, bias_started=1 | still, bias started | met |
| ff_hot_low | tia_loop | `signoff sim benches/crossings.toml tia_loop --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low/tia_loop` | none; signoff: the measure unity_hz, unity_phase found nothing (exit 1); run.log has loop_gain_dc = 0.777384 | no unity crossing, loop gain at most 0.78 | missed (no figure) |
| ff_hot_low | buffer | `signoff sim benches/crossings.toml buffer --corner ff_hot_low --samples 0 --schematic --out build/crossings/ff_hot_low/buffer` | gain_dc=1.7254, gain_5ghz=1.5667..1.5668, pole_hz=1.0376e+10, pole_ghz=10.376, lo_pp=0.37016, lo_pp_mv=370.17 | drives the quad, 370 mV pp | no row |
| ff_hot_low | prescaler_idle | `signoff sim benches/crossings.toml prescaler_idle --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low/prescaler_idle` | pre_clk_max=1.775, stage1_min=-0.1267, stage1_max=0.12566, pre_edges=5, stage1_edges=44 | free-runs | missed |
| ff_hot_low | prescaler | `signoff sim benches/crossings.toml prescaler --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low/prescaler` | t_first=5.4835e-08, t_last=9.4179e-08, pre_freq_mhz=152.5, ratio=16, edges=7, high_time=1.9333e-08, i_pre=-0.0018543, i_c2c=-0.00015815, duty_pct=49.137, i_test_ma=1.8543, i_c2c_ma=0.15815, lo_cin_ff=14.419, lo_rin_kohm=25.012, i_off_ua=1.2652, pre_clk_off_mv=0.036507 | divides by 16 | met |
| sf_tt | divide | `signoff sim benches/crossings.toml divide --corner sf_tt --samples 0 --at fin=4.88e9 --at vin=0.2 --out build/crossings/sf_tt/divide` | vout_pp=0.77861, ivdd=-0.010027, out_cm_v=0.61249, vout_pp_mv=778.62, ivdd_ma=10.027, divides=1, period_error_pct=0.0007268, phase_drift_pct=0.005158, swing_mv=781.7 | divides | met |
| sf_tt | quiet | `signoff sim benches/crossings.toml quiet --corner sf_tt --samples 0 --out build/crossings/sf_tt/quiet` | vout_pp=9.7125e-07, vgm_v=1.0235, ivdd=-0.0099878, vout_pp_mv=0.00097125, ivdd_ma=9.9878, bias_started=1 | still, bias started | met |
| sf_tt | tia_loop | `signoff sim benches/crossings.toml tia_loop --corner sf_tt --samples 0 --out build/crossings/sf_tt/tia_loop` | loop_gain_dc=1.0794, unity_hz=3.6793e+08, unity_phase=-27.864, unity_ghz=0.36793, phase_margin_deg=152.14 | stable | met |
| sf_tt | buffer | `signoff sim benches/crossings.toml buffer --corner sf_tt --samples 0 --schematic --out build/crossings/sf_tt/buffer` | gain_dc=1.8332, gain_5ghz=1.6166, pole_hz=9.1774e+09, pole_ghz=9.1774, lo_pp=0.37794, lo_pp_mv=377.94 | drives the quad, 378 mV pp | no row |
| sf_tt | prescaler_idle | `signoff sim benches/crossings.toml prescaler_idle --corner sf_tt --samples 0 --out build/crossings/sf_tt/prescaler_idle` | pre_clk_max=1.8, stage1_min=0.31975, stage1_max=0.31975, pre_edges=0, stage1_edges=0 | stays still | met |
| sf_tt | prescaler | `signoff sim benches/crossings.toml prescaler --corner sf_tt --samples 0 --out build/crossings/sf_tt/prescaler` | t_first=5.2381e-08, t_last=9.8282e-08, pre_freq_mhz=152.5, ratio=16, edges=8, high_time=2.2558e-08, i_pre=-0.0018459, i_c2c=-0.00016164, duty_pct=49.145, i_test_ma=1.8459, i_c2c_ma=0.16164, lo_cin_ff=15.025, lo_rin_kohm=22.02, i_off_ua=0.00078554, pre_clk_off_mv=2.7948e-05 | divides by 16 | met |
| fs_tt | divide | `signoff sim benches/crossings.toml divide --corner fs_tt --samples 0 --at fin=4.88e9 --at vin=0.2 --out build/crossings/fs_tt/divide` | vout_pp=0.81122, ivdd=-0.010472, out_cm_v=0.52141, vout_pp_mv=811.22, ivdd_ma=10.472, divides=1, period_error_pct=0.001685, phase_drift_pct=0.01492, swing_mv=814.1 | divides | met |
| fs_tt | quiet | `signoff sim benches/crossings.toml quiet --corner fs_tt --samples 0 --out build/crossings/fs_tt/quiet` | vout_pp=9.1786e-07, vgm_v=1.1418, ivdd=-0.010429, vout_pp_mv=0.00091786, ivdd_ma=10.429, bias_started=1 | still, bias started | met |
| fs_tt | tia_loop | `signoff sim benches/crossings.toml tia_loop --corner fs_tt --samples 0 --out build/crossings/fs_tt/tia_loop` | loop_gain_dc=1.1216, unity_hz=4.5538e+08, unity_phase=-33.973, unity_ghz=0.45538, phase_margin_deg=146.03 | stable | met |
| fs_tt | buffer | `signoff sim benches/crossings.toml buffer --corner fs_tt --samples 0 --schematic --out build/crossings/fs_tt/buffer` | gain_dc=1.8775, gain_5ghz=1.6424, pole_hz=8.8796e+09, pole_ghz=8.8796, lo_pp=0.38476, lo_pp_mv=384.76 | drives the quad, 385 mV pp | no row |
| fs_tt | prescaler_idle | `signoff sim benches/crossings.toml prescaler_idle --corner fs_tt --samples 0 --out build/crossings/fs_tt/prescaler_idle` | pre_clk_max=1.8, stage1_min=0.32375, stage1_max=0.32375, pre_edges=0, stage1_edges=0 | stays still | met |
| fs_tt | prescaler | `signoff sim benches/crossings.toml prescaler --corner fs_tt --samples 0 --out build/crossings/fs_tt/prescaler` | t_first=5.5718e-08, t_last=9.5062e-08, pre_freq_mhz=152.5, ratio=16, edges=7, high_time=1.9331e-08, i_pre=-0.0018618, i_c2c=-0.00015748, duty_pct=49.134, i_test_ma=1.8618, i_c2c_ma=0.15748, lo_cin_ff=14.979, lo_rin_kohm=22.349, i_off_ua=0.48406, pre_clk_off_mv=0.00083138 | divides by 16 | met |

Every run completed in ngspice. Of the 30 runs with a row, 28 meet it, and both misses are at ff_hot_low.

## Misses

**ff_hot_low, prescaler_idle.** With no LO the prescaler free-runs. Its first stage swings between -127 and +126 mV differential with 44 rising edges in the last 60 ns (about 0.73 GHz), and pre_clk toggles rail to rail with 5 rising edges in the same window. At every other corner the first stage holds one state. Its held level is smaller with low passives, 0.23 and 0.18 V at ss_cold_low and ss_hot_low against 0.41 and 0.38 V at ss_cold and ss_hot, and 0.31 V at ff_cold against 0.51 V at ff_cold_high (the locked corners from `signoff sim signoff/rivdiv.toml prescaler_idle --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1 --out build/crossings/locked_idle`, run here for the comparison). At fast devices, 85 C, 1.71 V and low passives the built-in offset no longer holds the first stage against its own free-running. In test mode with a dead divider the counter would then see edges. The testmode bench was not run at this corner, so what the dead-divider test reads there is not known.

**ff_hot_low, tia_loop.** The bench gives no phase margin, because the return ratio never reaches 1. ngspice's log has loop_gain_dc = 0.777 at 10 MHz, and the unity-gain measure finds no crossing. A copy of the same deck with added measures (build/crossings/diag/tia_ff_hot_low, run here with ngspice alone) gives a largest magnitude of 0.777 at 10 MHz, 0.61 at 1 GHz and 0.14 at 5 GHz, with -0.55 degrees of phase at 10 MHz. A loop whose gain stays below 1 at every frequency cannot ring, so the TIA is stable here, but the row's figure cannot be measured and the check counts as failed. The same bench gives a low-frequency loop gain of 1.11 at tt, 1.45 at ss_cold, 1.26 at ss_hot and only 1.004 at ff_cold (`signoff sim signoff/rivdiv.toml tia_loop --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1 --out build/crossings/locked_tia`), and 1.02 at ff_cold_high. The locked margin at ff_cold (174 degrees) therefore rests on a loop that only just reaches unity gain, and at the fast corners the shunt feedback's loop gain is near 1.

## Other observations

Every block works at ss_cold_low, ss_hot_low, ff_cold_high, sf_tt and fs_tt. At ss_hot_low the divider draws 15.6 mA while dividing and 15.75 mA in the quiet bench, close to the 16 mA that the specification allows at the typical corner (that row is judged at tt only). At ff_cold_high it draws 6.8 mA and its swing falls to 513 mV, which still meets the 300 mV row. The mismatch runs were not repeated at the crossings.
