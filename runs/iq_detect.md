# Quadrature detector (iq_detect), schematic

The detector's own bench, benches/iq_detect.spice, on the schematic of circuits/iq_detect.spice with its cml_dff and cml_latch subcircuits, at the four corners. Each run is one case of the bench (its `case` parameter). I and Q come from sine sources through 50 ohm a side, each pair loaded with the LO-buffer replica, and iq_en rises at 5 ns with ib_det switched on with it. The runs end at 120 ns. The tables were made on the commit that adds this file, with

    signoff sim signoff/rivdiv.toml iq_detect --corner CORNER --samples 0 --out OUT -j 2 --at case=1,2,3,4,5,6

and the same with `--at vpp=0.9`, and with `--at case=1,2,4` and `--at fout=2.35e9,2.53e9` or `--at cm=0.4,0.7`. One run takes about 14 s on one thread.

The cases are: 1, Q lags by 90 degrees. 2, Q leads by 90 degrees. 3, no Q, both q pins held at the common mode. 4, Q lags by 110 degrees. 5, Q leads until 70 ns and lags after. 6, Q absent until iq_en and then grows lagging with a 2 ns time constant. The bench's Q sources do not respond to q_on, so in cases 2 and 3 the restarts go on to the end.

The figures are iq_lag and q_on at the end, the lowest and highest q_on after iq_en, the number of q_on falling edges after iq_en, the first restart's low time, the time from the first restart to the second, the time from iq_en to the first restart, and the average supply current of vdd after iq_en and before it. ib_det's 50 uA comes from the bias block and is not in these currents. "none" means that no restart (or no second restart) happened.

## 2.44 GHz, 300 mV pp, common mode 0.55 V

| Corner | Case | iq_lag at end (V) | q_on low, high (V) | Restarts | First restart low (ns) | Period (ns) | First look after iq_en (ns) | Supply, iq_en high (mA) | Supply, iq_en low (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 (lags 90 deg) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.479 | 0.016 |
| tt | 2 (leads) | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.427 | 0.032 |
| tt | 3 (no Q) | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.474 | 0.023 |
| tt | 4 (lags 110 deg) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.480 | 0.013 |
| tt | 5 (leads, lags from 70 ns) | 1.80 | -0.01, 1.82 | 2 | 10.0 | 30.5 | 35.2 | 0.450 | 0.032 |
| tt | 6 (grows from iq_en) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.479 | 0.023 |
| ss_cold | 1 (lags 90 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.456 | -0.007 |
| ss_cold | 2 (leads) | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.392 | 0.021 |
| ss_cold | 3 (no Q) | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.446 | 0.005 |
| ss_cold | 4 (lags 110 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.457 | -0.009 |
| ss_cold | 5 (leads, lags from 70 ns) | 1.71 | -0.01, 1.74 | 1 | 18.0 | none | 46.9 | 0.426 | 0.021 |
| ss_cold | 6 (grows from iq_en) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.456 | 0.005 |
| ss_hot | 1 (lags 90 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.023 |
| ss_hot | 2 (leads) | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.408 | 0.050 |
| ss_hot | 3 (no Q) | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.452 | 0.035 |
| ss_hot | 4 (lags 110 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.462 | 0.021 |
| ss_hot | 5 (leads, lags from 70 ns) | 1.71 | -0.01, 1.73 | 1 | 12.3 | none | 46.0 | 0.434 | 0.050 |
| ss_hot | 6 (grows from iq_en) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.035 |
| ff_cold | 1 (lags 90 deg) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.011 |
| ff_cold | 2 (leads) | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.455 | 0.012 |
| ff_cold | 3 (no Q) | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.487 | 0.010 |
| ff_cold | 4 (lags 110 deg) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.008 |
| ff_cold | 5 (leads, lags from 70 ns) | 1.89 | -0.01, 1.91 | 2 | 7.9 | 23.8 | 26.5 | 0.477 | 0.012 |
| ff_cold | 6 (grows from iq_en) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.010 |

## 2.44 GHz, 900 mV pp, common mode 0.55 V

| Corner | Case | iq_lag at end (V) | q_on low, high (V) | Restarts | First restart low (ns) | Period (ns) | First look after iq_en (ns) | Supply, iq_en high (mA) | Supply, iq_en low (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 (lags 90 deg) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.480 | 0.025 |
| tt | 2 (leads) | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.429 | 0.072 |
| tt | 3 (no Q) | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.459 | 0.036 |
| tt | 4 (lags 110 deg) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.480 | 0.014 |
| tt | 5 (leads, lags from 70 ns) | 1.80 | -0.01, 1.82 | 2 | 10.0 | 30.5 | 35.2 | 0.451 | 0.072 |
| tt | 6 (grows from iq_en) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.480 | 0.036 |
| ss_cold | 1 (lags 90 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.459 | 0.010 |
| ss_cold | 2 (leads) | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.395 | 0.088 |
| ss_cold | 3 (no Q) | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.440 | 0.019 |
| ss_cold | 4 (lags 110 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.459 | -0.003 |
| ss_cold | 5 (leads, lags from 70 ns) | 1.71 | -0.01, 1.74 | 1 | 18.0 | none | 46.9 | 0.430 | 0.088 |
| ss_cold | 6 (grows from iq_en) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.459 | 0.019 |
| ss_hot | 1 (lags 90 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.023 |
| ss_hot | 2 (leads) | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.410 | 0.101 |
| ss_hot | 3 (no Q) | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.437 | 0.048 |
| ss_hot | 4 (lags 110 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.013 |
| ss_hot | 5 (leads, lags from 70 ns) | 1.71 | -0.01, 1.73 | 1 | 12.3 | none | 46.0 | 0.435 | 0.101 |
| ss_hot | 6 (grows from iq_en) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.048 |
| ff_cold | 1 (lags 90 deg) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.497 | 0.043 |
| ff_cold | 2 (leads) | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.458 | 0.046 |
| ff_cold | 3 (no Q) | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.491 | 0.026 |
| ff_cold | 4 (lags 110 deg) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.497 | 0.030 |
| ff_cold | 5 (leads, lags from 70 ns) | 1.89 | -0.01, 1.91 | 2 | 7.9 | 23.8 | 26.5 | 0.479 | 0.046 |
| ff_cold | 6 (grows from iq_en) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.497 | 0.026 |

## Band edges and common mode, 300 mV pp

| Corner | Case | fout | cm | iq_lag at end (V) | q_on low, high (V) | Restarts | First restart low (ns) | Period (ns) | First look after iq_en (ns) | Supply, iq_en high (mA) | Supply, iq_en low (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 (lags 90 deg) | 2.35 GHz | default | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.479 | 0.003 |
| tt | 1 (lags 90 deg) | 2.53 GHz | default | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.479 | 0.009 |
| tt | 2 (leads) | 2.35 GHz | default | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.427 | 0.037 |
| tt | 2 (leads) | 2.53 GHz | default | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.427 | 0.024 |
| tt | 4 (lags 110 deg) | 2.35 GHz | default | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.480 | 0.003 |
| tt | 4 (lags 110 deg) | 2.53 GHz | default | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.480 | 0.009 |
| tt | 1 (lags 90 deg) | default | 0.4 | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.479 | 0.016 |
| tt | 1 (lags 90 deg) | default | 0.7 | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.479 | 0.016 |
| tt | 2 (leads) | default | 0.4 | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.427 | 0.032 |
| tt | 2 (leads) | default | 0.7 | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.427 | 0.032 |
| tt | 4 (lags 110 deg) | default | 0.4 | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.480 | 0.013 |
| tt | 4 (lags 110 deg) | default | 0.7 | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.480 | 0.013 |
| ss_cold | 1 (lags 90 deg) | 2.35 GHz | default | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.456 | -0.018 |
| ss_cold | 1 (lags 90 deg) | 2.53 GHz | default | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.456 | -0.012 |
| ss_cold | 2 (leads) | 2.35 GHz | default | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.392 | 0.023 |
| ss_cold | 2 (leads) | 2.53 GHz | default | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.392 | 0.013 |
| ss_cold | 4 (lags 110 deg) | 2.35 GHz | default | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.457 | -0.018 |
| ss_cold | 4 (lags 110 deg) | 2.53 GHz | default | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.457 | -0.011 |
| ss_cold | 1 (lags 90 deg) | default | 0.4 | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.456 | -0.007 |
| ss_cold | 1 (lags 90 deg) | default | 0.7 | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.456 | -0.007 |
| ss_cold | 2 (leads) | default | 0.4 | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.392 | 0.021 |
| ss_cold | 2 (leads) | default | 0.7 | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.392 | 0.021 |
| ss_cold | 4 (lags 110 deg) | default | 0.4 | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.457 | -0.009 |
| ss_cold | 4 (lags 110 deg) | default | 0.7 | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.457 | -0.009 |
| ss_hot | 1 (lags 90 deg) | 2.35 GHz | default | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.012 |
| ss_hot | 1 (lags 90 deg) | 2.53 GHz | default | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.018 |
| ss_hot | 2 (leads) | 2.35 GHz | default | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.408 | 0.053 |
| ss_hot | 2 (leads) | 2.53 GHz | default | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.408 | 0.042 |
| ss_hot | 4 (lags 110 deg) | 2.35 GHz | default | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.462 | 0.012 |
| ss_hot | 4 (lags 110 deg) | 2.53 GHz | default | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.462 | 0.019 |
| ss_hot | 1 (lags 90 deg) | default | 0.4 | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.023 |
| ss_hot | 1 (lags 90 deg) | default | 0.7 | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.461 | 0.023 |
| ss_hot | 2 (leads) | default | 0.4 | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.408 | 0.050 |
| ss_hot | 2 (leads) | default | 0.7 | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.408 | 0.050 |
| ss_hot | 4 (lags 110 deg) | default | 0.4 | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.462 | 0.021 |
| ss_hot | 4 (lags 110 deg) | default | 0.7 | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.462 | 0.021 |
| ff_cold | 1 (lags 90 deg) | 2.35 GHz | default | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | -0.003 |
| ff_cold | 1 (lags 90 deg) | 2.53 GHz | default | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.001 |
| ff_cold | 2 (leads) | 2.35 GHz | default | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.455 | 0.020 |
| ff_cold | 2 (leads) | 2.53 GHz | default | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.455 | 0.004 |
| ff_cold | 4 (lags 110 deg) | 2.35 GHz | default | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | -0.004 |
| ff_cold | 4 (lags 110 deg) | 2.53 GHz | default | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.002 |
| ff_cold | 1 (lags 90 deg) | default | 0.4 | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.011 |
| ff_cold | 1 (lags 90 deg) | default | 0.7 | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.011 |
| ff_cold | 2 (leads) | default | 0.4 | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.455 | 0.012 |
| ff_cold | 2 (leads) | default | 0.7 | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.455 | 0.012 |
| ff_cold | 4 (lags 110 deg) | default | 0.4 | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.008 |
| ff_cold | 4 (lags 110 deg) | default | 0.7 | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.496 | 0.008 |

## Summary

iq_lag and q_on are right in every case at every corner. A lagging Q (also at 110 degrees, and growing from iq_en) keeps q_on high with no restart, and a leading or absent Q restarts it every period. With Q leading until 70 ns, one or more restarts happen before the switch and none after, and iq_lag ends high.

| Corner | Restart low time (ns) | Restart period (ns) | First look after iq_en (ns) | Supply current, iq_en high (mA) |
|---|---|---|---|---|
| tt | 10.0 | 30.5 | 35.2 | 0.43 to 0.48 |
| ss_cold | 18.0 | 51.7 | 46.9 | 0.39 to 0.46 |
| ss_hot | 12.3 | 38.4 | 46.0 | 0.41 to 0.46 |
| ff_cold | 7.9 | 23.8 | 26.5 | 0.46 to 0.50 |

The restart low time misses the wanted 8 to 15 ns at ss_cold (18.0 ns) and is just under it at ff_cold (7.9 ns), doc/notes/iq-detect-restart-spread.rst. The first look comes after 1.4 to 1.7 times the blanking of a restart, because the timer starts from vss when iq_en rises.

An AC run at tt (the detector alone, its inputs at 0.55 V, iq_en high, 50 uA into ib_det) gives 10.57 fF on i_p and 10.56 fF on q_p at 2.44 GHz.

Not run yet: mismatch samples (the q_p offset of 25 mV against the sampling pair's mismatch decides the reading with no Q), the crossing corners, a good reading that turns bad later (its restart starts from a full timer and is longer), and the detector inside rivdiv with the Q loop.

## After the still-I latch, 2.44 GHz, 300 mV pp

The tables above are of the flip-flop detector. The detector now reads a still I with a latch that takes I as clock and data (Xidle_i) and restarts the Q core only while I has edges, and its reading stage runs at 50 uA (doc/notes/iq-detect-still-clock.rst, doc/notes/iq-detect-crossing-misread.rst). The bench gained case 7, neither I nor Q (both held at their DC level). Run on the schematic with

    signoff sim signoff/rivdiv.toml iq_detect --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at case=1,2,3,4,5,6,7 -j 2 --out OUT

| Corner | Case | iq_lag at end (V) | q_on low, high (V) | Restarts | First restart low (ns) | Period (ns) | First look after iq_en (ns) | Supply, iq_en high (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 (lags 90 deg) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.324 |
| tt | 2 (leads) | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.345 |
| tt | 3 (no Q) | 0.00 | -0.01, 1.82 | 3 | 10.0 | 30.5 | 35.2 | 0.345 |
| tt | 4 (lags 110 deg) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.324 |
| tt | 5 (leads, lags from 70 ns) | 1.80 | -0.01, 1.82 | 2 | 10.0 | 30.5 | 35.2 | 0.336 |
| tt | 6 (grows from iq_en) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.324 |
| tt | 7 (no I, no Q) | 1.80 | 1.80, 1.80 | 0 | none | none | none | 0.374 |
| ss_cold | 1 (lags 90 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.309 |
| ss_cold | 2 (leads) | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.314 |
| ss_cold | 3 (no Q) | 0.00 | -0.01, 1.74 | 2 | 18.0 | 51.7 | 46.9 | 0.314 |
| ss_cold | 4 (lags 110 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.308 |
| ss_cold | 5 (leads, lags from 70 ns) | 1.71 | -0.01, 1.74 | 1 | 18.0 | none | 46.9 | 0.318 |
| ss_cold | 6 (grows from iq_en) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.309 |
| ss_cold | 7 (no I, no Q) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.357 |
| ss_hot | 1 (lags 90 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.315 |
| ss_hot | 2 (leads) | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.323 |
| ss_hot | 3 (no Q) | 0.00 | -0.01, 1.73 | 2 | 12.3 | 38.4 | 46.0 | 0.323 |
| ss_hot | 4 (lags 110 deg) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.315 |
| ss_hot | 5 (leads, lags from 70 ns) | 1.71 | -0.01, 1.73 | 1 | 12.3 | none | 46.0 | 0.322 |
| ss_hot | 6 (grows from iq_en) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.315 |
| ss_hot | 7 (no I, no Q) | 1.71 | 1.71, 1.71 | 0 | none | none | none | 0.360 |
| ff_cold | 1 (lags 90 deg) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.333 |
| ff_cold | 2 (leads) | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.375 |
| ff_cold | 3 (no Q) | 0.00 | -0.01, 1.91 | 4 | 7.9 | 23.8 | 26.5 | 0.375 |
| ff_cold | 4 (lags 110 deg) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.332 |
| ff_cold | 5 (leads, lags from 70 ns) | 1.89 | -0.01, 1.91 | 2 | 7.9 | 23.8 | 26.5 | 0.360 |
| ff_cold | 6 (grows from iq_en) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.333 |
| ff_cold | 7 (no I, no Q) | 1.89 | 1.89, 1.89 | 0 | none | none | none | 0.388 |

Every case reads as before, with the same restart times, and case 7 gives no restart at any corner, with iq_lag high. The supply current with iq_en high fell to 0.31 to 0.39 mA, because the reading stage draws 50 uA less. The 900 mV pp runs, the band edges and the common-mode runs were not repeated.

## In rivdiv, commit 80fd019

The receive rows' benches on the changed detector, extracted cores and the other blocks from their schematics, each with `signoff sim signoff/rivdiv.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2` unless stated.

| Bench and row | Result | Before (CI run of 7dbb2d4) |
|---|---|---|
| iq_quiet (`iq_quiet`) | 0.0007 to 0.0020 mV pp, no restart in 70 ns | 4.4 to 4.9 mV on outq |
| iq_quiet, 8 samples at ff_cold (`--corner ff_cold`, `iq_quiet_mismatch`) | 5.47 mV at worst (sample 4, restarted four times), the other seven 0.0007 to 0.0008 mV with no restart | 56.1 mV, 3 of 8 over 20 mV |
| divide_iq, 12 points (`iq_divides`, `iq_lags`, `iq_phase_error`, `iq_amplitude_error`) | all divide with Q lagging, 0.23 to 0.95 deg, 0.037 dB at worst, iq_lag high | 0.23 to 0.95 deg, 0.037 dB |
| divide_iq at tt (`iq_supply_current`) | 21.8 mA | 22.0 mA |
| iq_restart (`iq_restart`, `iq_restart_divides`, `iq_restart_seen`) | Q lags and both divide at the end, one restart at every corner | met, 1 or 2 restarts |
| iq_settle, iq_en rising at 10 ns, 4.70 and 5.06 GHz (`iq_enable`, `iq_enable_divides`) | Q lags and both divide in all 8 runs, no restart | met, no restart |
| testmode at tt, `--corner tt` (`test_count`, `test_pass`, `test_dead_divider`, `test_dead_count`, `iq_test_count`, `iq_test_lag`) | count 6 and pass; no input, count 0 and pass 0; receive mode count 6 and iq_lag high | met |

Not run on this commit: the 8-sample divide_iq mismatch run at tt (`iq_mismatch_divides`, `iq_mismatch_phase`, `iq_mismatch_amplitude`), the coupling rows, the transmit rows (every input pin now carries one more latch data input, on I and Q alike), testmode at the other corners, and the sign and start sweeps.
