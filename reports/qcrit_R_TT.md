# Critical charge, flavour R, corner TT

- Scathe critical charge, corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107; ngspice ngspice-45
- Strike: I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), tr = 1 ps, tf = 50 ps (reference 000); n-drain strike removes charge from a node held high, p-drain strike adds charge to a node held low
- Criterion: Qcrit = smallest collected charge that leaves the output (QN, Q or GCLK) on the opposite side of VDD/2 throughout [strike + 10 tf, strike + 12 tf]; bisection from [0, ceiling]; resolution 0.01 fC, ceiling 80.0 fC
- State: clock edges of 10 ps slew (normalized driver waveform), data and tied inputs at DC, output load 1 fF; strike on the extracted view
- SERR = exp((Qcrit_fresh - Qcrit_aged)/Qs) with Qs = 1 fC: references 000 (Eq. 6) and 001 (Eq. 2) write SERR = exp(Qcrit_fresh - Qcrit_aged) with Qcrit in fC, i.e. Qs = 1 fC implied; no 7 nm value is given; reported, not a pass mark
- Ages: fresh, ac22mV, dc22mV, ac41mV, dc41mV, ac77mV, dc77mV; dVth_AC = dVth_DC * 0.5^(1/6) (reaction-diffusion, see ageing.tcl)
- The kit has no ASYNC_DFFHx1 netlist; its asynchronous flop DFFASRHQNx1 (active-low RESETN/SETN, held inactive here) stands in for it.
- Independent check: 420 of 420 Qcrit values confirmed by direct runs at Qcrit +- 2 x resolution
- Run: 1344.2 s wall, 6469 decks run (cache hits not counted), at most 14 new decks per bisection

Cells: Qcrit in fC; an aged cell reads "Qcrit fC (change vs fresh %, SERR)"; "no upset" means no charge up to the ceiling flips the output (the node is driven in that phase or recovers).

## DFFASRHQNx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.46 | 1.46 (-0.67%, 1.010) | 1.45 (-1.33%, 1.020) | 1.44 (-2.00%, 1.030) | 1.44 (-2.00%, 1.030) | 1.41 (-4.00%, 1.060) | 1.41 (-4.00%, 1.060) |
| MH | 1 | high | n-drain | 2.55 | 2.45 (-3.83%, 1.103) | 2.44 (-4.21%, 1.113) | 2.36 (-7.28%, 1.204) | 2.34 (-8.05%, 1.228) | 2.20 (-13.79%, 1.421) | 2.16 (-15.33%, 1.478) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 3.96 | 3.96 (-0.25%, 1.010) | 3.96 (-0.25%, 1.010) | 3.96 (-0.25%, 1.010) | 3.96 (-0.25%, 1.010) | 3.96 (+0.00%, 1.000) | 3.97 (+0.25%, 0.990) |
| MS | 1 | high | n-drain | 2.81 | 2.79 (-0.69%, 1.020) | 2.79 (-0.69%, 1.020) | 2.77 (-1.39%, 1.040) | 2.76 (-1.74%, 1.050) | 2.72 (-3.12%, 1.092) | 2.71 (-3.47%, 1.103) |
| MS | 0 | low | p-drain | 13.74 | 13.68 (-0.43%, 1.060) | 13.67 (-0.50%, 1.071) | 13.63 (-0.78%, 1.113) | 13.62 (-0.85%, 1.124) | 13.57 (-1.21%, 1.181) | 13.56 (-1.28%, 1.192) |
| MS | 1 | low | n-drain | 9.52 | 9.20 (-3.38%, 1.380) | 9.16 (-3.79%, 1.435) | 8.92 (-6.36%, 1.832) | 8.84 (-7.18%, 1.981) | 8.35 (-12.31%, 3.228) | 8.19 (-13.95%, 3.774) |
| SH | 0 | high | p-drain | 4.69 | 4.70 (+0.21%, 0.990) | 4.70 (+0.21%, 0.990) | 4.71 (+0.42%, 0.981) | 4.72 (+0.62%, 0.971) | 4.75 (+1.25%, 0.943) | 4.76 (+1.46%, 0.934) |
| SH | 1 | high | n-drain | 3.32 | 3.28 (-1.18%, 1.040) | 3.28 (-1.18%, 1.040) | 3.24 (-2.35%, 1.081) | 3.22 (-2.94%, 1.103) | 3.13 (-5.59%, 1.204) | 3.11 (-6.47%, 1.240) |
| SH | 0 | low | p-drain | 2.49 | 2.46 (-1.18%, 1.030) | 2.46 (-1.18%, 1.030) | 2.43 (-2.35%, 1.060) | 2.43 (-2.35%, 1.060) | 2.39 (-3.92%, 1.103) | 2.38 (-4.31%, 1.113) |
| SH | 1 | low | n-drain | 1.99 | 1.94 (-2.45%, 1.050) | 1.93 (-2.94%, 1.060) | 1.88 (-5.39%, 1.113) | 1.88 (-5.88%, 1.124) | 1.78 (-10.79%, 1.240) | 1.76 (-11.77%, 1.264) |
| SS | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 0 | low | p-drain | 2.92 | 2.92 (+0.00%, 1.000) | 2.93 (+0.34%, 0.990) | 2.93 (+0.34%, 0.990) | 2.93 (+0.34%, 0.990) | 2.93 (+0.34%, 0.990) | 2.94 (+0.67%, 0.981) |
| SS | 1 | low | n-drain | 2.29 | 2.26 (-1.70%, 1.040) | 2.25 (-2.13%, 1.050) | 2.21 (-3.83%, 1.092) | 2.20 (-4.25%, 1.103) | 2.12 (-7.66%, 1.192) | 2.09 (-8.94%, 1.228) |

## DFFHQNx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.75 | 1.73 (-1.12%, 1.020) | 1.73 (-1.12%, 1.020) | 1.72 (-1.68%, 1.030) | 1.72 (-1.68%, 1.030) | 1.70 (-2.79%, 1.050) | 1.70 (-2.79%, 1.050) |
| MH | 1 | high | n-drain | 1.38 | 1.34 (-2.84%, 1.040) | 1.33 (-3.55%, 1.050) | 1.30 (-5.67%, 1.081) | 1.29 (-6.38%, 1.092) | 1.22 (-11.35%, 1.169) | 1.20 (-12.77%, 1.192) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 3.12 | 3.12 (-0.31%, 1.010) | 3.12 (-0.31%, 1.010) | 3.12 (-0.31%, 1.010) | 3.12 (-0.31%, 1.010) | 3.12 (-0.31%, 1.010) | 3.12 (-0.31%, 1.010) |
| MS | 1 | high | n-drain | 2.69 | 2.65 (-1.46%, 1.040) | 2.65 (-1.46%, 1.040) | 2.62 (-2.54%, 1.071) | 2.62 (-2.54%, 1.071) | 2.56 (-4.73%, 1.135) | 2.55 (-5.09%, 1.147) |
| MS | 0 | low | p-drain | 7.11 | 7.10 (-0.14%, 1.010) | 7.10 (-0.14%, 1.010) | 7.10 (-0.14%, 1.010) | 7.10 (-0.14%, 1.010) | 7.10 (-0.14%, 1.010) | 7.11 (+0.00%, 1.000) |
| MS | 1 | low | n-drain | 6.49 | 6.27 (-3.46%, 1.252) | 6.24 (-3.91%, 1.289) | 6.06 (-6.62%, 1.537) | 6.02 (-7.37%, 1.614) | 5.66 (-12.78%, 2.293) | 5.56 (-14.44%, 2.554) |
| SH | 0 | high | p-drain | 3.76 | 3.76 (+0.00%, 1.000) | 3.76 (+0.00%, 1.000) | 3.77 (+0.26%, 0.990) | 3.77 (+0.26%, 0.990) | 3.80 (+1.04%, 0.962) | 3.80 (+1.04%, 0.962) |
| SH | 1 | high | n-drain | 3.10 | 3.04 (-1.89%, 1.060) | 3.03 (-2.21%, 1.071) | 2.98 (-3.79%, 1.124) | 2.97 (-4.10%, 1.135) | 2.86 (-7.57%, 1.264) | 2.83 (-8.52%, 1.302) |
| SH | 0 | low | p-drain | 1.87 | 1.85 (-1.05%, 1.020) | 1.85 (-1.05%, 1.020) | 1.84 (-1.57%, 1.030) | 1.83 (-2.09%, 1.040) | 1.81 (-3.14%, 1.060) | 1.81 (-3.14%, 1.060) |
| SH | 1 | low | n-drain | 1.52 | 1.48 (-2.56%, 1.040) | 1.47 (-3.21%, 1.050) | 1.45 (-5.13%, 1.081) | 1.44 (-5.77%, 1.092) | 1.38 (-9.62%, 1.158) | 1.36 (-10.90%, 1.181) |
| SS | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 0 | low | p-drain | 2.53 | 2.53 (+0.00%, 1.000) | 2.53 (+0.00%, 1.000) | 2.53 (+0.00%, 1.000) | 2.53 (+0.00%, 1.000) | 2.54 (+0.39%, 0.990) | 2.54 (+0.39%, 0.990) |
| SS | 1 | low | n-drain | 2.10 | 2.05 (-2.33%, 1.050) | 2.05 (-2.33%, 1.050) | 2.01 (-4.19%, 1.092) | 2.00 (-4.65%, 1.103) | 1.92 (-8.37%, 1.192) | 1.90 (-9.30%, 1.216) |

## DFFLQx4

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 0 | low | p-drain | 1.77 | 1.76 (-0.55%, 1.010) | 1.75 (-1.10%, 1.020) | 1.75 (-1.10%, 1.020) | 1.74 (-1.66%, 1.030) | 1.73 (-2.21%, 1.040) | 1.72 (-2.76%, 1.050) |
| MH | 1 | low | n-drain | 1.41 | 1.36 (-3.47%, 1.050) | 1.36 (-3.47%, 1.050) | 1.32 (-6.25%, 1.092) | 1.31 (-6.95%, 1.103) | 1.24 (-11.81%, 1.181) | 1.22 (-13.20%, 1.204) |
| MS | 0 | high | p-drain | 7.79 | 7.78 (-0.12%, 1.010) | 7.78 (-0.12%, 1.010) | 7.77 (-0.25%, 1.020) | 7.77 (-0.25%, 1.020) | 7.76 (-0.38%, 1.030) | 7.76 (-0.38%, 1.030) |
| MS | 1 | high | n-drain | 7.22 | 6.98 (-3.25%, 1.264) | 6.95 (-3.65%, 1.302) | 6.78 (-6.09%, 1.552) | 6.72 (-6.90%, 1.645) | 6.36 (-11.91%, 2.362) | 6.24 (-13.53%, 2.655) |
| MS | 0 | low | p-drain | 3.34 | 3.33 (-0.29%, 1.010) | 3.33 (-0.29%, 1.010) | 3.32 (-0.58%, 1.020) | 3.32 (-0.58%, 1.020) | 3.32 (-0.58%, 1.020) | 3.33 (-0.29%, 1.010) |
| MS | 1 | low | n-drain | 2.88 | 2.84 (-1.36%, 1.040) | 2.84 (-1.36%, 1.040) | 2.81 (-2.37%, 1.071) | 2.80 (-2.71%, 1.081) | 2.76 (-4.07%, 1.124) | 2.74 (-4.75%, 1.147) |
| SH | 0 | high | p-drain | 2.15 | 2.12 (-1.36%, 1.030) | 2.12 (-1.36%, 1.030) | 2.11 (-1.82%, 1.040) | 2.10 (-2.27%, 1.050) | 2.08 (-3.18%, 1.071) | 2.07 (-3.64%, 1.081) |
| SH | 1 | high | n-drain | 1.79 | 1.75 (-2.19%, 1.040) | 1.75 (-2.19%, 1.040) | 1.72 (-3.83%, 1.071) | 1.71 (-4.37%, 1.081) | 1.64 (-8.20%, 1.158) | 1.62 (-9.29%, 1.181) |
| SH | 0 | low | p-drain | 4.33 | 4.34 (+0.23%, 0.990) | 4.34 (+0.23%, 0.990) | 4.35 (+0.45%, 0.981) | 4.35 (+0.45%, 0.981) | 4.38 (+1.13%, 0.952) | 4.38 (+1.13%, 0.952) |
| SH | 1 | low | n-drain | 3.57 | 3.52 (-1.64%, 1.060) | 3.51 (-1.91%, 1.071) | 3.46 (-3.28%, 1.124) | 3.44 (-3.83%, 1.147) | 3.32 (-7.10%, 1.289) | 3.28 (-8.20%, 1.340) |
| SS | 0 | high | p-drain | 2.54 | 2.54 (+0.00%, 1.000) | 2.54 (+0.00%, 1.000) | 2.54 (+0.00%, 1.000) | 2.54 (+0.00%, 1.000) | 2.54 (+0.00%, 1.000) | 2.54 (+0.00%, 1.000) |
| SS | 1 | high | n-drain | 2.14 | 2.08 (-2.74%, 1.060) | 2.08 (-2.74%, 1.060) | 2.03 (-5.02%, 1.113) | 2.02 (-5.48%, 1.124) | 1.93 (-9.59%, 1.228) | 1.89 (-11.42%, 1.276) |
| SS | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

## DHLx2

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 0 | low | p-drain | 2.26 | 2.24 (-0.87%, 1.020) | 2.23 (-1.30%, 1.030) | 2.21 (-2.17%, 1.050) | 2.21 (-2.17%, 1.050) | 2.17 (-3.90%, 1.092) | 2.16 (-4.33%, 1.103) |
| MH | 1 | low | n-drain | 1.88 | 1.84 (-2.08%, 1.040) | 1.83 (-2.60%, 1.050) | 1.80 (-4.17%, 1.081) | 1.79 (-4.69%, 1.092) | 1.72 (-8.33%, 1.169) | 1.70 (-9.38%, 1.192) |
| net088 | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net088 | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net088 | 0 | low | p-drain | 2.49 | 2.49 (+0.00%, 1.000) | 2.49 (+0.00%, 1.000) | 2.49 (+0.00%, 1.000) | 2.49 (+0.00%, 1.000) | 2.49 (+0.00%, 1.000) | 2.49 (+0.00%, 1.000) |
| net088 | 1 | low | n-drain | 2.15 | 2.09 (-2.73%, 1.060) | 2.09 (-2.73%, 1.060) | 2.04 (-5.00%, 1.113) | 2.02 (-5.91%, 1.135) | 1.92 (-10.46%, 1.252) | 1.89 (-11.82%, 1.289) |

## DLLx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.94 | 1.92 (-1.00%, 1.020) | 1.92 (-1.00%, 1.020) | 1.90 (-2.01%, 1.040) | 1.89 (-2.51%, 1.050) | 1.87 (-4.02%, 1.081) | 1.87 (-4.02%, 1.081) |
| MH | 1 | high | n-drain | 1.58 | 1.54 (-2.47%, 1.040) | 1.54 (-2.47%, 1.040) | 1.50 (-4.94%, 1.081) | 1.49 (-5.56%, 1.092) | 1.44 (-9.26%, 1.158) | 1.42 (-10.49%, 1.181) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net085 | 0 | high | p-drain | 2.47 | 2.47 (+0.00%, 1.000) | 2.47 (+0.00%, 1.000) | 2.47 (+0.00%, 1.000) | 2.48 (+0.40%, 0.990) | 2.48 (+0.40%, 0.990) | 2.48 (+0.40%, 0.990) |
| net085 | 1 | high | n-drain | 2.11 | 2.07 (-1.85%, 1.040) | 2.06 (-2.31%, 1.050) | 2.02 (-4.17%, 1.092) | 2.01 (-4.63%, 1.103) | 1.92 (-8.80%, 1.204) | 1.89 (-10.19%, 1.240) |
| net085 | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net085 | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

## ICGx2

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 2.20 | 2.17 (-1.33%, 1.030) | 2.17 (-1.33%, 1.030) | 2.15 (-2.22%, 1.050) | 2.14 (-2.67%, 1.060) | 2.10 (-4.45%, 1.103) | 2.10 (-4.45%, 1.103) |
| MH | 1 | high | n-drain | 1.82 | 1.78 (-2.15%, 1.040) | 1.78 (-2.15%, 1.040) | 1.75 (-3.76%, 1.071) | 1.74 (-4.30%, 1.081) | 1.68 (-7.53%, 1.147) | 1.66 (-8.60%, 1.169) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 2.55 | 2.55 (+0.00%, 1.000) | 2.55 (+0.00%, 1.000) | 2.55 (+0.00%, 1.000) | 2.55 (+0.00%, 1.000) | 2.55 (+0.00%, 1.000) | 2.55 (+0.00%, 1.000) |
| MS | 1 | high | n-drain | 2.18 | 2.13 (-2.24%, 1.050) | 2.12 (-2.69%, 1.060) | 2.08 (-4.48%, 1.103) | 2.07 (-4.93%, 1.113) | 1.97 (-9.42%, 1.228) | 1.94 (-10.76%, 1.264) |
| MS | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

## SDFHx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.76 | 1.75 (-0.56%, 1.010) | 1.74 (-1.11%, 1.020) | 1.74 (-1.11%, 1.020) | 1.73 (-1.67%, 1.030) | 1.72 (-2.22%, 1.040) | 1.71 (-2.78%, 1.050) |
| MH | 1 | high | n-drain | 1.40 | 1.35 (-3.50%, 1.050) | 1.35 (-3.50%, 1.050) | 1.31 (-6.29%, 1.092) | 1.30 (-6.99%, 1.103) | 1.23 (-11.89%, 1.181) | 1.21 (-13.29%, 1.204) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 3.15 | 3.14 (-0.31%, 1.010) | 3.14 (-0.31%, 1.010) | 3.14 (-0.31%, 1.010) | 3.14 (-0.31%, 1.010) | 3.14 (-0.31%, 1.010) | 3.14 (-0.31%, 1.010) |
| MS | 1 | high | n-drain | 2.71 | 2.69 (-1.08%, 1.030) | 2.68 (-1.44%, 1.040) | 2.65 (-2.52%, 1.071) | 2.65 (-2.52%, 1.071) | 2.60 (-4.32%, 1.124) | 2.58 (-5.04%, 1.147) |
| MS | 0 | low | p-drain | 7.16 | 7.15 (-0.14%, 1.010) | 7.15 (-0.14%, 1.010) | 7.15 (-0.14%, 1.010) | 7.15 (-0.14%, 1.010) | 7.15 (-0.14%, 1.010) | 7.15 (-0.14%, 1.010) |
| MS | 1 | low | n-drain | 6.55 | 6.34 (-3.28%, 1.240) | 6.31 (-3.73%, 1.276) | 6.13 (-6.41%, 1.522) | 6.07 (-7.30%, 1.614) | 5.73 (-12.52%, 2.271) | 5.62 (-14.16%, 2.529) |
| SH | 0 | high | p-drain | 3.80 | 3.81 (+0.26%, 0.990) | 3.81 (+0.26%, 0.990) | 3.82 (+0.51%, 0.981) | 3.82 (+0.51%, 0.981) | 3.85 (+1.28%, 0.952) | 3.85 (+1.28%, 0.952) |
| SH | 1 | high | n-drain | 3.12 | 3.07 (-1.88%, 1.060) | 3.07 (-1.88%, 1.060) | 3.02 (-3.44%, 1.113) | 3.00 (-4.06%, 1.135) | 2.89 (-7.50%, 1.264) | 2.86 (-8.44%, 1.302) |
| SH | 0 | low | p-drain | 1.88 | 1.87 (-1.04%, 1.020) | 1.87 (-1.04%, 1.020) | 1.86 (-1.55%, 1.030) | 1.85 (-2.07%, 1.040) | 1.83 (-3.11%, 1.060) | 1.82 (-3.63%, 1.071) |
| SH | 1 | low | n-drain | 1.54 | 1.50 (-2.53%, 1.040) | 1.50 (-2.53%, 1.040) | 1.47 (-4.43%, 1.071) | 1.46 (-5.06%, 1.081) | 1.40 (-9.49%, 1.158) | 1.38 (-10.76%, 1.181) |
| SS | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 0 | low | p-drain | 2.50 | 2.51 (+0.39%, 0.990) | 2.51 (+0.39%, 0.990) | 2.51 (+0.39%, 0.990) | 2.51 (+0.39%, 0.990) | 2.51 (+0.39%, 0.990) | 2.51 (+0.39%, 0.990) |
| SS | 1 | low | n-drain | 2.08 | 2.04 (-1.88%, 1.040) | 2.03 (-2.35%, 1.050) | 1.99 (-4.22%, 1.092) | 1.98 (-4.70%, 1.103) | 1.90 (-8.45%, 1.192) | 1.88 (-9.86%, 1.228) |

