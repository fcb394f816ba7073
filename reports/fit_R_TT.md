# Ageing and voltage fits, flavour R, corner TT

> **Predates the card translation** (docs/CARD_TRANSLATION.md): this report was made on
> 2026-12-16 with the kit's cards as shipped (its operating point line has no `card_compat`). It was
> not regenerated on 2026-12-17: `make fit-report` trains whole tables at 12 points for three
> cells cold, measured 490 s per training point on 6 cores before it was stopped, about 2.4 h in all. The fit method and its bounds do not depend on the card;
> tests/fit_*.test rerun the fit proofs on the translated cards in every landing check.

- Written by `verify_fit` (2026-12-16 21:21 UTC): corner TT flavour R view extracted VDD 0.7 V temp 25 C; ngspice ngspice-45; wall time 3398 s
- Form: g(y) = c0 + c1 s + c2 s^2 + c3 u + c4 u^2 + c5 s u, s = dVth/77 mV, u = (VDD - VDD_nom)/(0.1 VDD_nom); g = ln y where y > 0 at every training point (delays, Qcrit, positive setup), g = y otherwise; linear least squares (SVD) over the 12 training points. Source: second-order expansion of the log of the alpha-power-law delay t_d ~ C VDD/(VDD - Vth - dVth)^alpha (Sakurai and Newton, IEEE JSSC 25(2), 1990); see lib/scathe/fit.tcl.
- Training grid (12 points, NBTI dc on the p-devices): shifts {0 22 41 77} mV x VDD {0.9 1.0 1.1} x 0.7 V
- Held-out points, chosen by `fit::heldout_points` (never in the training grid, checked): 30 mV @ 0.665 V, 30 mV @ 0.735 V, 60 mV @ 0.665 V, 60 mV @ 0.735 V; each verified by a direct ngspice run on the p-devices
- Quantities: clock arc cell_rise/cell_fall at slew 10 ps, load 1.44 fF; setup rise/fall at constrained 10 ps, related 10 ps, bisection to 0.02 ps (criterion: output transition within 10% of its relaxed delay (clock-to-output for flops/ICG, data-to-output for latch setup) and settled within 10% of VDD of its rail; checks with no output transition (latch hold, removal, gated ICG): output stays within 10% of VDD of its rail; ICG hold checks: both latch storage nodes also within 10% of VDD of their relaxed excursion; separation between 50% crossings, smallest passing one to 0.02 ps (bracketed by two judged decks); worst value over the other inputs' levels); Qcrit by bisection to 0.01 fC in [0, 10 fC], strike tr = 1 ps, tf = 50 ps (storage-node mapping checked against the schematic at the first point of each cell)
- Error: |fitted - direct| / |direct|; a setup under 5 ps in magnitude is compared in ps. Bounds (issue 5, asserted by tests/fit_seq.test): worst error at most 5%; in ps at most 0.25 ps (5% of the 5 ps crossover; the 0.02 ps bisection resolution moved a held-out setup by < 0.02 ps when rerun at 0.005 ps).
- Coefficients: build/liberty/<flavour>_<corner>_fit/<CELL>.fit (one line per quantity, `fit::to_line`).

| cell | quantity | node / arc | unit | form | fresh nominal | worst error | median error | held-out points |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | cell_rise | CLK->QN | ps | ln | 56.17 | 0.30% | 0.17% | 4 |
| DFFHQNx1 | cell_fall | CLK->QN | ps | ln | 55.93 | 0.35% | 0.20% | 4 |
| DFFHQNx1 | setup_rise | D setup_rising | ps | ln | 9.964 | 0.32% | 0.16% | 4 |
| DFFHQNx1 | setup_fall | D setup_rising | ps | ln | 1.964 | 0.019 ps | 0.006 ps | 4 |
| DFFHQNx1 | qcrit | SS stored 1, clock low | fC | ln | 2.1 | 0.34% | 0.14% | 4 |
| DHLx2 | cell_rise | CLK->Q | ps | ln | 42.85 | 0.28% | 0.17% | 4 |
| DHLx2 | cell_fall | CLK->Q | ps | ln | 41.82 | 0.35% | 0.20% | 4 |
| DHLx2 | setup_rise | D setup_falling | ps | lin | 2.468 | 0.047 ps | 0.022 ps | 4 |
| DHLx2 | setup_fall | D setup_falling | ps | ln | 19.71 | 0.34% | 0.18% | 4 |
| DHLx2 | qcrit | net088 stored 1, clock low | fC | ln | 2.148 | 0.30% | 0.28% | 4 |
| ICGx2 | cell_rise | CLK->GCLK | ps | ln | 17.08 | 0.28% | 0.17% | 4 |
| ICGx2 | cell_fall | CLK->GCLK | ps | ln | 16.85 | 0.36% | 0.21% | 4 |
| ICGx2 | setup_rise | ENA setup_rising | ps | ln | 40.77 | 0.33% | 0.18% | 4 |
| ICGx2 | setup_fall | ENA setup_rising | ps | ln | 33.71 | 0.32% | 0.18% | 4 |
| ICGx2 | qcrit | MS stored 1, clock high | fC | ln | 2.178 | 0.35% | 0.25% | 4 |

## Held-out rows

| quantity | dVth (mV) | VDD (V) | fitted | direct | error |
|---|---|---|---|---|---|
| DFFHQNx1/cell_rise | 30 | 0.665 | 66.3451 | 66.2502 | 0.14% |
| DFFHQNx1/cell_fall | 30 | 0.665 | 65.3949 | 65.2924 | 0.16% |
| DFFHQNx1/setup_rise | 30 | 0.665 | 12.0691 | 12.0637 | 0.04% |
| DFFHQNx1/setup_fall | 30 | 0.665 | 2.5799 | 2.5795 | 0.000 ps |
| DFFHQNx1/qcrit | 30 | 0.665 | 1.8530 | 1.8555 | 0.13% |
| DHLx2/cell_rise | 30 | 0.665 | 49.4229 | 49.3521 | 0.14% |
| DHLx2/cell_fall | 30 | 0.665 | 48.6957 | 48.6182 | 0.16% |
| DHLx2/setup_rise | 30 | 0.665 | 1.2759 | 1.2848 | 0.009 ps |
| DHLx2/setup_fall | 30 | 0.665 | 24.3866 | 24.3487 | 0.16% |
| DHLx2/qcrit | 30 | 0.665 | 1.8597 | 1.8652 | 0.30% |
| ICGx2/cell_rise | 30 | 0.665 | 19.4773 | 19.4506 | 0.14% |
| ICGx2/cell_fall | 30 | 0.665 | 19.3432 | 19.3118 | 0.16% |
| ICGx2/setup_rise | 30 | 0.665 | 49.0057 | 48.9265 | 0.16% |
| ICGx2/setup_fall | 30 | 0.665 | 39.5014 | 39.4462 | 0.14% |
| ICGx2/qcrit | 30 | 0.665 | 1.8992 | 1.9043 | 0.27% |
| DFFHQNx1/cell_rise | 30 | 0.735 | 55.5039 | 55.6173 | 0.20% |
| DFFHQNx1/cell_fall | 30 | 0.735 | 53.9745 | 54.1026 | 0.24% |
| DFFHQNx1/setup_rise | 30 | 0.735 | 9.3363 | 9.3667 | 0.32% |
| DFFHQNx1/setup_fall | 30 | 0.735 | 2.1110 | 2.1076 | 0.003 ps |
| DFFHQNx1/qcrit | 30 | 0.735 | 2.2065 | 2.2070 | 0.03% |
| DHLx2/cell_rise | 30 | 0.735 | 41.7484 | 41.8304 | 0.20% |
| DHLx2/cell_fall | 30 | 0.735 | 40.6258 | 40.7223 | 0.24% |
| DHLx2/setup_rise | 30 | 0.735 | 1.5045 | 1.4888 | 0.016 ps |
| DHLx2/setup_fall | 30 | 0.735 | 19.5852 | 19.6251 | 0.20% |
| DHLx2/qcrit | 30 | 0.735 | 2.2520 | 2.2461 | 0.26% |
| ICGx2/cell_rise | 30 | 0.735 | 16.6859 | 16.7207 | 0.21% |
| ICGx2/cell_fall | 30 | 0.735 | 16.5720 | 16.6132 | 0.25% |
| ICGx2/setup_rise | 30 | 0.735 | 40.3291 | 40.4104 | 0.20% |
| ICGx2/setup_fall | 30 | 0.735 | 32.9862 | 33.0611 | 0.23% |
| ICGx2/qcrit | 30 | 0.735 | 2.2841 | 2.2852 | 0.04% |
| DFFHQNx1/cell_rise | 60 | 0.665 | 72.2907 | 72.0725 | 0.30% |
| DFFHQNx1/cell_fall | 60 | 0.665 | 70.5191 | 70.2766 | 0.35% |
| DFFHQNx1/setup_rise | 60 | 0.665 | 13.1197 | 13.0836 | 0.28% |
| DFFHQNx1/setup_fall | 60 | 0.665 | 3.3725 | 3.3919 | 0.019 ps |
| DFFHQNx1/qcrit | 60 | 0.665 | 1.7616 | 1.7676 | 0.34% |
| DHLx2/cell_rise | 60 | 0.665 | 52.7767 | 52.6299 | 0.28% |
| DHLx2/cell_fall | 60 | 0.665 | 52.5763 | 52.3920 | 0.35% |
| DHLx2/setup_rise | 60 | 0.665 | -0.2496 | -0.2028 | 0.047 ps |
| DHLx2/setup_fall | 60 | 0.665 | 27.5894 | 27.4950 | 0.34% |
| DHLx2/qcrit | 60 | 0.665 | 1.7428 | 1.7480 | 0.30% |
| ICGx2/cell_rise | 60 | 0.665 | 20.7436 | 20.6861 | 0.28% |
| ICGx2/cell_fall | 60 | 0.665 | 20.7981 | 20.7240 | 0.36% |
| ICGx2/setup_rise | 60 | 0.665 | 54.2959 | 54.1188 | 0.33% |
| ICGx2/setup_fall | 60 | 0.665 | 42.8437 | 42.7088 | 0.32% |
| ICGx2/qcrit | 60 | 0.665 | 1.7905 | 1.7969 | 0.35% |
| DFFHQNx1/cell_rise | 60 | 0.735 | 59.5764 | 59.6062 | 0.05% |
| DFFHQNx1/cell_fall | 60 | 0.735 | 57.1135 | 57.1433 | 0.05% |
| DFFHQNx1/setup_rise | 60 | 0.735 | 9.9201 | 9.9236 | 0.03% |
| DFFHQNx1/setup_fall | 60 | 0.735 | 2.5728 | 2.5814 | 0.009 ps |
| DFFHQNx1/qcrit | 60 | 0.735 | 2.1321 | 2.1289 | 0.15% |
| DHLx2/cell_rise | 60 | 0.735 | 44.0332 | 44.0594 | 0.06% |
| DHLx2/cell_fall | 60 | 0.735 | 43.0561 | 43.0761 | 0.05% |
| DHLx2/setup_rise | 60 | 0.735 | 0.4339 | 0.4616 | 0.028 ps |
| DHLx2/setup_fall | 60 | 0.735 | 21.5959 | 21.5930 | 0.01% |
| DHLx2/qcrit | 60 | 0.735 | 2.1512 | 2.1484 | 0.13% |
| ICGx2/cell_rise | 60 | 0.735 | 17.5463 | 17.5567 | 0.06% |
| ICGx2/cell_fall | 60 | 0.735 | 17.5398 | 17.5473 | 0.04% |
| ICGx2/setup_rise | 60 | 0.735 | 43.7824 | 43.8521 | 0.16% |
| ICGx2/setup_fall | 60 | 0.735 | 35.1805 | 35.1951 | 0.04% |
| ICGx2/qcrit | 60 | 0.735 | 2.1923 | 2.1973 | 0.23% |

## Whole tables fitted (fit_tables) against direct char_timing at the held-out points

- Training: `char_timing` of each cell at every training point (12: 0mV@0.63V 0mV@0.7V 0mV@0.77V 22mV@0.63V 22mV@0.7V 22mV@0.77V 41mV@0.63V 41mV@0.7V 41mV@0.77V 77mV@0.63V 77mV@0.7V 77mV@0.77V, DC on the p-devices), table grid sample (header indices 0 3 6: slews {5 40 320} ps, loads {0.72 5.76 46.08} fF, constraint slews {5 40 320} ps), arcs *; constraint and pulse-width bisection to 0.02 ps; 1266 s.
- Fit: one response surface per table point and per pin capacitance (g(y) = c0 + c1 s + c2 s^2 + c3 u + c4 u^2 + c5 s u, s = dVth/77 mV, u = (VDD - VDD_nom)/(0.1 VDD_nom); g = ln y where y > 0 at every training point (delays, Qcrit, positive setup), g = y otherwise; linear least squares (SVD) over the 12 training points. Source: second-order expansion of the log of the alpha-power-law delay t_d ~ C VDD/(VDD - Vth - dVth)^alpha (Sakurai and Newton, IEEE JSSC 25(2), 1990); see lib/scathe/fit.tcl. Tables: one such fit per table point and per pin capacitance; a constraint (setup, hold, recovery, removal, min_pulse_width) is fitted in ln only where every training value is at least 5.0 ps, else linearly (near zero a logarithm turns a fraction of a picosecond into large curvature; there the error is judged in ps).)
- Held-out: 30 mV @ 0.665 V, 30 mV @ 0.735 V, 60 mV @ 0.665 V, 60 mV @ 0.735 V (fit::heldout_points, never trained), each cell characterised directly by `char_timing` on the same grid and arcs (1424 s); every table point compared.
- Error: |fitted - direct| / |direct|; a constraint under 5 ps in magnitude in ps. Issue 5 bound (required for clk-to-Q delay and setup): 5%, or 0.25 ps. Rows over it are marked **over**; hold, transitions, min_pulse_width and pin capacitance are reported against the same bound but it is not required of them.
- Coefficients: build/liberty/<flavour>_<corner>_fit/<CELL>.tables.fit (`write_liberty -fitted` reads them).

| cell | arc type | error in | worst | median | points | worst at |
|---|---|---|---|---|---|---|
| DFFHQNx1 | clk-to-Q delay | % | 0.45% | 0.12% | 72 | QN<-CLK rising_edge cell_rise [0,2] at 60 mV 0.665 V: fitted 325.6105, direct 324.1660 |
| DFFHQNx1 | clk-to-Q transition | % | 0.51% | 0.18% | 72 | QN<-CLK rising_edge rise_transition [0,2] at 60 mV 0.665 V: fitted 546.3755, direct 543.6260 |
| DFFHQNx1 | setup | % | 4.82% | 0.29% | 53 | D<-CLK setup_rising fall_constraint [2,2] at 60 mV 0.665 V: fitted 20.1477, direct 19.2221 |
| DFFHQNx1 | setup | ps | 0.453 ps **over** | 0.056 ps | 19 | D<-CLK setup_rising fall_constraint [2,2] at 30 mV 0.665 V: fitted 1.1932, direct 0.7407 |
| DFFHQNx1 | hold | % | 2.79% | 0.30% | 54 | D<-CLK hold_rising fall_constraint [2,1] at 60 mV 0.665 V: fitted -31.7586, direct -30.8951 |
| DFFHQNx1 | hold | ps | 0.102 ps | 0.017 ps | 18 | D<-CLK hold_rising rise_constraint [1,2] at 30 mV 0.735 V: fitted 3.0745, direct 3.1761 |
| DFFHQNx1 | min_pulse_width | % | 2.60% | 0.24% | 24 | CLK<-CLK min_pulse_width fall_constraint [1,0] at 30 mV 0.665 V: fitted 41.8348, direct 40.7764 |
| DFFHQNx1 | pin capacitance | % | 0.27% | 0.07% | 56 | CLK fall_capacitance_range[1] at 30 mV 0.735 V: fitted 0.4700, direct 0.4687 |
| DHLx2 | clk-to-Q delay | % | 0.44% | 0.12% | 72 | Q<-CLK rising_edge cell_rise [0,2] at 60 mV 0.665 V: fitted 179.6416, direct 178.8560 |
| DHLx2 | clk-to-Q transition | % | 0.69% | 0.18% | 72 | Q<-CLK rising_edge fall_transition [1,0] at 60 mV 0.665 V: fitted 12.9829, direct 12.8939 |
| DHLx2 | combinational delay | % | 0.45% | 0.15% | 72 | Q<-D combinational cell_rise [2,0] at 60 mV 0.665 V: fitted 77.6588, direct 78.0122 |
| DHLx2 | combinational transition | % | 0.66% | 0.18% | 72 | Q<-D combinational rise_transition [1,0] at 30 mV 0.735 V: fitted 10.3234, direct 10.3924 |
| DHLx2 | setup | % | 2.64% | 0.21% | 65 | D<-CLK setup_falling rise_constraint [1,1] at 60 mV 0.665 V: fitted -5.4351, direct -5.5824 |
| DHLx2 | setup | ps | 0.090 ps | 0.013 ps | 7 | D<-CLK setup_falling rise_constraint [1,1] at 30 mV 0.665 V: fitted -2.8040, direct -2.8944 |
| DHLx2 | hold | % | 3.42% | 0.38% | 67 | D<-CLK hold_falling rise_constraint [2,2] at 60 mV 0.735 V: fitted 48.1975, direct 46.6040 |
| DHLx2 | hold | ps | 0.180 ps | 0.065 ps | 5 | D<-CLK hold_falling fall_constraint [1,2] at 30 mV 0.735 V: fitted 3.9694, direct 4.1492 |
| DHLx2 | min_pulse_width | % | 0.27% | 0.00% | 12 | CLK<-CLK min_pulse_width rise_constraint [0,0] at 60 mV 0.665 V: fitted 22.9722, direct 22.9093 |
| DHLx2 | pin capacitance | % | 0.43% | 0.07% | 56 | CLK fall_capacitance_range[1] at 30 mV 0.665 V: fitted 0.4596, direct 0.4615 |
| ICGx2 | combinational delay | % | 0.50% | 0.09% | 72 | GCLK<-CLK combinational cell_rise [2,0] at 60 mV 0.665 V: fitted 50.6717, direct 50.9261 |
| ICGx2 | combinational transition | % | 0.87% | 0.17% | 72 | GCLK<-CLK combinational fall_transition [2,0] at 30 mV 0.735 V: fitted 13.7863, direct 13.6677 |
| ICGx2 | setup | % | 0.48% | 0.14% | 144 | ENA<-CLK setup_rising rise_constraint [1,1] at 60 mV 0.665 V: fitted 68.9701, direct 68.6431 |
| ICGx2 | hold | % | 1.76% | 0.26% | 144 | ENA<-CLK hold_rising fall_constraint [1,2] at 60 mV 0.665 V: fitted -33.4345, direct -34.0347 |
| ICGx2 | pin capacitance | % | 0.52% | 0.03% | 84 | CLK rise_capacitance_range[1] at 30 mV 0.665 V: fitted 2.0571, direct 2.0678 |

## Qcrit of every storage-node entry (fit_qcrit) against direct searches at the held-out points

- Training: char_qcrit's searches of every storage node, stored value and clock phase at the 12 training points (0mV@0.63V 0mV@0.7V 0mV@0.77V 22mV@0.63V 22mV@0.7V 22mV@0.77V 41mV@0.63V 41mV@0.7V 41mV@0.77V 77mV@0.63V 77mV@0.7V 77mV@0.77V, DC on the p-devices); strike tr = 1 ps, tf = 50 ps; bisection to 0.01 fC in [0, 80.0 fC] (Qcrit = smallest collected charge that leaves the output (QN, Q or GCLK) on the opposite side of VDD/2 throughout [strike + 10 tf, strike + 12 tf]; bisection from [0, ceiling]); 530 s, 3174 decks run.
- Fit: one ln response surface per entry (g(y) = c0 + c1 s + c2 s^2 + c3 u + c4 u^2 + c5 s u, s = dVth/77 mV, u = (VDD - VDD_nom)/(0.1 VDD_nom); g = ln y where y > 0 at every training point (delays, Qcrit, positive setup), g = y otherwise; linear least squares (SVD) over the 12 training points. Source: second-order expansion of the log of the alpha-power-law delay t_d ~ C VDD/(VDD - Vth - dVth)^alpha (Sakurai and Newton, IEEE JSSC 25(2), 1990); see lib/scathe/fit.tcl. Qcrit: one such fit per storage node, stored value and clock phase, always in ln (Qcrit > 0 wherever it exists).); an entry with no upset up to the ceiling at every training point has no fit and is listed as such.
- Held-out: 30 mV @ 0.665 V, 30 mV @ 0.735 V, 60 mV @ 0.665 V, 60 mV @ 0.735 V (fit::heldout_points, never trained); every fitted entry searched directly there on the p-devices (166 s, 1018 decks).
- Error: |fitted - direct| / direct. Issue 5 bound: 5% worst per entry (rows over it marked **over**); the searches' resolution (0.01 fC) is 0.91% of the smallest direct Qcrit (1.104 fC).
- Coefficients: build/liberty/<flavour>_<corner>_fit/<CELL>.qcrit.fit (`write_qcrit -fitted` reads them).

| cell | entries fitted | no upset up to 80.0 fC (every training point) | state not reachable | worst error | median error | held-out comparisons |
|---|---|---|---|---|---|---|
| DFFHQNx1 | 12 | 4 | 0 | 0.46% | 0.10% | 48 |
| DHLx2 | 4 | 4 | 0 | 0.32% | 0.12% | 16 |
| ICGx2 | 4 | 4 | 0 | 0.35% | 0.15% | 16 |

| cell | node | stored | clock phase | fresh Qcrit at 0.7 V (fC) | 77 mV DC at 0.7 V (fC) | worst error | median error | worst at |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | MH | 0 | high | 1.729 | 1.680 | 0.43% | 0.28% | 60 mV 0.665 V: fitted 1.536, direct 1.543 |
| DFFHQNx1 | MH | 1 | high | 1.377 | 1.201 | 0.39% | 0.18% | 60 mV 0.665 V: fitted 1.108, direct 1.104 |
| DFFHQNx1 | MH | 0 | low | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| DFFHQNx1 | MH | 1 | low | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| DFFHQNx1 | MS | 0 | high | 3.105 | 3.105 | 0.24% | 0.14% | 30 mV 0.735 V: fitted 3.318, direct 3.311 |
| DFFHQNx1 | MS | 1 | high | 2.676 | 2.549 | 0.30% | 0.14% | 60 mV 0.665 V: fitted 2.366, direct 2.373 |
| DFFHQNx1 | MS | 0 | low | 7.012 | 7.021 | 0.12% | 0.08% | 30 mV 0.665 V: fitted 6.428, direct 6.436 |
| DFFHQNx1 | MS | 1 | low | 6.455 | 5.518 | 0.17% | 0.08% | 30 mV 0.665 V: fitted 5.479, direct 5.488 |
| DFFHQNx1 | SH | 0 | high | 3.740 | 3.799 | 0.07% | 0.07% | 30 mV 0.735 V: fitted 4.001, direct 4.004 |
| DFFHQNx1 | SH | 1 | high | 3.096 | 2.842 | 0.10% | 0.08% | 30 mV 0.735 V: fitted 3.255, direct 3.252 |
| DFFHQNx1 | SH | 0 | low | 1.846 | 1.797 | 0.18% | 0.13% | 60 mV 0.665 V: fitted 1.657, direct 1.660 |
| DFFHQNx1 | SH | 1 | low | 1.514 | 1.348 | 0.46% | 0.15% | 30 mV 0.735 V: fitted 1.609, direct 1.602 |
| DFFHQNx1 | SS | 0 | high | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| DFFHQNx1 | SS | 1 | high | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| DFFHQNx1 | SS | 0 | low | 2.510 | 2.520 | 0.22% | 0.15% | 30 mV 0.735 V: fitted 2.692, direct 2.686 |
| DFFHQNx1 | SS | 1 | low | 2.100 | 1.904 | 0.34% | 0.14% | 60 mV 0.665 V: fitted 1.762, direct 1.768 |
| DHLx2 | MH | 0 | high | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| DHLx2 | MH | 1 | high | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| DHLx2 | MH | 0 | low | 2.246 | 2.158 | 0.09% | 0.02% | 30 mV 0.665 V: fitted 2.029, direct 2.031 |
| DHLx2 | MH | 1 | low | 1.865 | 1.689 | 0.12% | 0.06% | 60 mV 0.735 V: fitted 1.907, direct 1.904 |
| DHLx2 | net088 | 0 | high | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| DHLx2 | net088 | 1 | high | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| DHLx2 | net088 | 0 | low | 2.461 | 2.461 | 0.32% | 0.30% | 60 mV 0.665 V: fitted 2.258, direct 2.266 |
| DHLx2 | net088 | 1 | low | 2.148 | 1.885 | 0.30% | 0.28% | 60 mV 0.665 V: fitted 1.743, direct 1.748 |
| ICGx2 | MH | 0 | high | 2.178 | 2.090 | 0.17% | 0.15% | 30 mV 0.665 V: fitted 1.966, direct 1.963 |
| ICGx2 | MH | 1 | high | 1.807 | 1.650 | 0.34% | 0.22% | 30 mV 0.735 V: fitted 1.921, direct 1.914 |
| ICGx2 | MH | 0 | low | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| ICGx2 | MH | 1 | low | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| ICGx2 | MS | 0 | high | 2.520 | 2.520 | 0.11% | 0.10% | 30 mV 0.665 V: fitted 2.317, direct 2.314 |
| ICGx2 | MS | 1 | high | 2.178 | 1.934 | 0.35% | 0.25% | 60 mV 0.665 V: fitted 1.791, direct 1.797 |
| ICGx2 | MS | 0 | low | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
| ICGx2 | MS | 1 | low | no upset up to 80.0 fC | no upset up to 80.0 fC | - | - | - |
