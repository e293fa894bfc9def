# Coupling slips in the receive mode

Two slips in the crossing of the coupling networks were planted on copies of the tree (tests/faults/coupling_both_straight.patch and tests/faults/coupling_both_crossed.patch) and run with `signoff sim signoff/rivdiv.toml divide_iq --corner CORNERS --samples 0 --at fin=4.88e9 --at vin=0.2 -j 2` on the tree of commit 57a26b7 (extracted core, the gate-bias resistors of that time, 1.41 x 0.55 um). Without a slip the same bench gives Q lagging by 90 +- 0.1 degrees at every corner.

| Slip | Corner | Both divide | Q lags | Phase error (deg) | Amplitude ratio (dB) |
|---|---|---|---|---|---|
| Q into I written straight | tt | 1 | 1 | +2.87 | -0.22 |
| Q into I written straight | ss_cold | 1 | 1 | +3.88 | -0.32 |
| I into Q written crossed | tt | 1 | 1 | -2.99 | +0.24 |
| I into Q written crossed | ss_cold | 1 | 1 | -3.96 | +0.35 |
| I into Q written crossed | ss_hot | 1 | 1 | -4.60 | -0.91 |
| I into Q written crossed | ff_cold | 1 | 1 | -0.10 | +0.51 |

Neither slip makes Q lead in this bench, where iq_en is high from the start, so iq_lags misses both (design review, D20). Both pull the pair off quadrature, and iq_phase_error (2 degrees) catches them at tt and ss_cold. The first slip was not run at ss_hot and ff_cold. The fault entry of signoff/rivdiv.toml is a third slip, the coupling resistors drawn ten times too long (tests/faults/coupling_resistor_long.patch), which iq_coupling_sign catches on the coupling bench's AC runs: Re(j k) falls to 0.024 to 0.048 against the 0.1 required, at every corner.
