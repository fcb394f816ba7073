# Ageing and voltage fits, flavour R, corner TT

- Written by `verify_fit` (2026-12-16 06:19 UTC): corner TT flavour R view extracted VDD 0.7 V temp 25 C; ngspice ngspice-45; wall time 41 s
- Form: g(y) = c0 + c1 s + c2 s^2 + c3 u + c4 u^2 + c5 s u, s = dVth/77 mV, u = (VDD - VDD_nom)/(0.1 VDD_nom); g = ln y where y > 0 at every training point (delays, Qcrit, positive setup), g = y otherwise; linear least squares (SVD) over the 12 training points. Source: second-order expansion of the log of the alpha-power-law delay t_d ~ C VDD/(VDD - Vth - dVth)^alpha (Sakurai and Newton, IEEE JSSC 25(2), 1990); see lib/scathe/fit.tcl.
- Training grid (12 points, NBTI dc on the p-devices): shifts {0 22 41 77} mV x VDD {0.9 1.0 1.1} x 0.7 V
- Held-out points, chosen by `fit::heldout_points` (never in the training grid, checked): 30 mV @ 0.665 V, 30 mV @ 0.735 V, 60 mV @ 0.665 V, 60 mV @ 0.735 V; each verified by a direct ngspice run on the p-devices
- Quantities: clock arc cell_rise/cell_fall at slew 10 ps, load 1.44 fF; setup rise/fall at constrained 10 ps, related 10 ps, bisection to 0.02 ps (criterion: output transition within 10% of its relaxed delay (clock-to-output for flops/ICG, data-to-output for latch setup) and settled within 10% of VDD of its rail; checks with no output transition (latch hold, removal, gated ICG): output stays within 10% of VDD of its rail; separation between 50% crossings, bisection to 0.02 ps; worst value over the other inputs' levels); Qcrit by bisection to 0.01 fC in [0, 10 fC], strike tr = 1 ps, tf = 50 ps (storage-node mapping checked against the schematic at the first point of each cell)
- Error: |fitted - direct| / |direct|; a setup under 5 ps in magnitude is compared in ps. Bounds (issue 5, asserted by tests/fit_seq.test): worst error at most 5%; in ps at most 0.25 ps (5% of the 5 ps crossover; the 0.02 ps bisection resolution moved a held-out setup by < 0.02 ps when rerun at 0.005 ps).
- Coefficients: build/liberty/<flavour>_<corner>_fit/<CELL>.fit (one line per quantity, `fit::to_line`).

| cell | quantity | node / arc | unit | form | fresh nominal | worst error | median error | held-out points |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | cell_rise | CLK->QN | ps | ln | 56.17 | 0.30% | 0.17% | 4 |
| DFFHQNx1 | cell_fall | CLK->QN | ps | ln | 55.93 | 0.35% | 0.20% | 4 |
| DFFHQNx1 | setup_rise | D setup_rising | ps | ln | 9.968 | 0.37% | 0.12% | 4 |
| DFFHQNx1 | setup_fall | D setup_rising | ps | ln | 1.977 | 0.015 ps | 0.006 ps | 4 |
| DFFHQNx1 | qcrit | SS stored 1, clock low | fC | ln | 2.1 | 0.34% | 0.14% | 4 |
| DHLx2 | cell_rise | CLK->Q | ps | ln | 42.85 | 0.28% | 0.17% | 4 |
| DHLx2 | cell_fall | CLK->Q | ps | ln | 41.82 | 0.35% | 0.20% | 4 |
| DHLx2 | setup_rise | D setup_falling | ps | lin | 2.46 | 0.041 ps | 0.023 ps | 4 |
| DHLx2 | setup_fall | D setup_falling | ps | ln | 19.71 | 0.36% | 0.20% | 4 |
| DHLx2 | qcrit | net088 stored 1, clock low | fC | ln | 2.148 | 0.30% | 0.28% | 4 |
| ICGx2 | cell_rise | CLK->GCLK | ps | ln | 17.08 | 0.28% | 0.17% | 4 |
| ICGx2 | cell_fall | CLK->GCLK | ps | ln | 16.85 | 0.36% | 0.21% | 4 |
| ICGx2 | setup_rise | ENA setup_rising | ps | ln | 40.78 | 0.32% | 0.18% | 4 |
| ICGx2 | setup_fall | ENA setup_rising | ps | ln | 33.71 | 0.32% | 0.18% | 4 |
| ICGx2 | qcrit | MS stored 1, clock high | fC | ln | 2.178 | 0.35% | 0.25% | 4 |

## Held-out rows

| quantity | dVth (mV) | VDD (V) | fitted | direct | error |
|---|---|---|---|---|---|
| DFFHQNx1/cell_rise | 30 | 0.665 | 66.3452 | 66.2502 | 0.14% |
| DFFHQNx1/cell_fall | 30 | 0.665 | 65.3950 | 65.2925 | 0.16% |
| DFFHQNx1/setup_rise | 30 | 0.665 | 12.0786 | 12.0785 | 0.00% |
| DFFHQNx1/setup_fall | 30 | 0.665 | 2.5928 | 2.5781 | 0.015 ps |
| DFFHQNx1/qcrit | 30 | 0.665 | 1.8530 | 1.8555 | 0.13% |
| DHLx2/cell_rise | 30 | 0.665 | 49.4229 | 49.3521 | 0.14% |
| DHLx2/cell_fall | 30 | 0.665 | 48.6957 | 48.6182 | 0.16% |
| DHLx2/setup_rise | 30 | 0.665 | 1.2760 | 1.2800 | 0.004 ps |
| DHLx2/setup_fall | 30 | 0.665 | 24.3872 | 24.3487 | 0.16% |
| DHLx2/qcrit | 30 | 0.665 | 1.8597 | 1.8652 | 0.30% |
| ICGx2/cell_rise | 30 | 0.665 | 19.4773 | 19.4506 | 0.14% |
| ICGx2/cell_fall | 30 | 0.665 | 19.3432 | 19.3118 | 0.16% |
| ICGx2/setup_rise | 30 | 0.665 | 49.0102 | 48.9433 | 0.14% |
| ICGx2/setup_fall | 30 | 0.665 | 39.5014 | 39.4462 | 0.14% |
| ICGx2/qcrit | 30 | 0.665 | 1.8992 | 1.9043 | 0.27% |
| DFFHQNx1/cell_rise | 30 | 0.735 | 55.5039 | 55.6173 | 0.20% |
| DFFHQNx1/cell_fall | 30 | 0.735 | 53.9745 | 54.1026 | 0.24% |
| DFFHQNx1/setup_rise | 30 | 0.735 | 9.3441 | 9.3638 | 0.21% |
| DFFHQNx1/setup_fall | 30 | 0.735 | 2.1218 | 2.1194 | 0.002 ps |
| DFFHQNx1/qcrit | 30 | 0.735 | 2.2065 | 2.2070 | 0.03% |
| DHLx2/cell_rise | 30 | 0.735 | 41.7484 | 41.8304 | 0.20% |
| DHLx2/cell_fall | 30 | 0.735 | 40.6258 | 40.7223 | 0.24% |
| DHLx2/setup_rise | 30 | 0.735 | 1.5061 | 1.4900 | 0.016 ps |
| DHLx2/setup_fall | 30 | 0.735 | 19.5825 | 19.6285 | 0.23% |
| DHLx2/qcrit | 30 | 0.735 | 2.2520 | 2.2461 | 0.26% |
| ICGx2/cell_rise | 30 | 0.735 | 16.6859 | 16.7207 | 0.21% |
| ICGx2/cell_fall | 30 | 0.735 | 16.5720 | 16.6132 | 0.25% |
| ICGx2/setup_rise | 30 | 0.735 | 40.3337 | 40.4221 | 0.22% |
| ICGx2/setup_fall | 30 | 0.735 | 32.9862 | 33.0611 | 0.23% |
| ICGx2/qcrit | 30 | 0.735 | 2.2841 | 2.2852 | 0.04% |
| DFFHQNx1/cell_rise | 60 | 0.665 | 72.2907 | 72.0726 | 0.30% |
| DFFHQNx1/cell_fall | 60 | 0.665 | 70.5191 | 70.2767 | 0.35% |
| DFFHQNx1/setup_rise | 60 | 0.665 | 13.1247 | 13.0761 | 0.37% |
| DFFHQNx1/setup_fall | 60 | 0.665 | 3.3860 | 3.3799 | 0.006 ps |
| DFFHQNx1/qcrit | 60 | 0.665 | 1.7616 | 1.7676 | 0.34% |
| DHLx2/cell_rise | 60 | 0.665 | 52.7767 | 52.6299 | 0.28% |
| DHLx2/cell_fall | 60 | 0.665 | 52.5764 | 52.3920 | 0.35% |
| DHLx2/setup_rise | 60 | 0.665 | -0.2508 | -0.2099 | 0.041 ps |
| DHLx2/setup_fall | 60 | 0.665 | 27.5935 | 27.4950 | 0.36% |
| DHLx2/qcrit | 60 | 0.665 | 1.7428 | 1.7480 | 0.30% |
| ICGx2/cell_rise | 60 | 0.665 | 20.7436 | 20.6861 | 0.28% |
| ICGx2/cell_fall | 60 | 0.665 | 20.7981 | 20.7240 | 0.36% |
| ICGx2/setup_rise | 60 | 0.665 | 54.2966 | 54.1249 | 0.32% |
| ICGx2/setup_fall | 60 | 0.665 | 42.8437 | 42.7088 | 0.32% |
| ICGx2/qcrit | 60 | 0.665 | 1.7905 | 1.7969 | 0.35% |
| DFFHQNx1/cell_rise | 60 | 0.735 | 59.5764 | 59.6062 | 0.05% |
| DFFHQNx1/cell_fall | 60 | 0.735 | 57.1135 | 57.1433 | 0.05% |
| DFFHQNx1/setup_rise | 60 | 0.735 | 9.9248 | 9.9223 | 0.02% |
| DFFHQNx1/setup_fall | 60 | 0.735 | 2.5839 | 2.5902 | 0.006 ps |
| DFFHQNx1/qcrit | 60 | 0.735 | 2.1321 | 2.1289 | 0.15% |
| DHLx2/cell_rise | 60 | 0.735 | 44.0332 | 44.0594 | 0.06% |
| DHLx2/cell_fall | 60 | 0.735 | 43.0561 | 43.0761 | 0.05% |
| DHLx2/setup_rise | 60 | 0.735 | 0.4348 | 0.4651 | 0.030 ps |
| DHLx2/setup_fall | 60 | 0.735 | 21.5937 | 21.5985 | 0.02% |
| DHLx2/qcrit | 60 | 0.735 | 2.1512 | 2.1484 | 0.13% |
| ICGx2/cell_rise | 60 | 0.735 | 17.5463 | 17.5567 | 0.06% |
| ICGx2/cell_fall | 60 | 0.735 | 17.5398 | 17.5473 | 0.04% |
| ICGx2/setup_rise | 60 | 0.735 | 43.7874 | 43.8395 | 0.12% |
| ICGx2/setup_fall | 60 | 0.735 | 35.1805 | 35.1951 | 0.04% |
| ICGx2/qcrit | 60 | 0.735 | 2.1923 | 2.1973 | 0.23% |
