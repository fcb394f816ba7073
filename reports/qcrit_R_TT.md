# Critical charge, flavour R, corner TT

- Scathe critical charge, corner TT flavour R view extracted VDD 0.7 V temp 25 C; ngspice ngspice-45
- Strike: I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), tr = 1 ps, tf = 50 ps (reference 000); n-drain strike removes charge from a node held high, p-drain strike adds charge to a node held low
- Criterion: Qcrit = smallest collected charge that leaves the output (QN, Q or GCLK) on the opposite side of VDD/2 throughout [strike + 10 tf, strike + 12 tf]; bisection from [0, ceiling]; resolution 0.01 fC, ceiling 80.0 fC
- State: clock edges of 10 ps slew (normalized driver waveform), data and tied inputs at DC, output load 1 fF; strike on the extracted view
- SERR = exp((Qcrit_fresh - Qcrit_aged)/Qs) with Qs = 1 fC: references 000 (Eq. 6) and 001 (Eq. 2) write SERR = exp(Qcrit_fresh - Qcrit_aged) with Qcrit in fC, i.e. Qs = 1 fC implied; no 7 nm value is given; reported, not a pass mark
- Ages: fresh, ac22mV, dc22mV, ac41mV, dc41mV, ac77mV, dc77mV; dVth_AC = dVth_DC * 0.5^(1/6) (reaction-diffusion, see ageing.tcl)
- The kit has no ASYNC_DFFHx1 netlist; its asynchronous flop DFFASRHQNx1 (active-low RESETN/SETN, held inactive here) stands in for it.
- Independent check: 420 of 420 Qcrit values confirmed by direct runs at Qcrit +- 2 x resolution
- Run: 2894.1 s wall, 6468 decks run (cache hits not counted), at most 14 new decks per bisection

Cells: Qcrit in fC; an aged cell reads "Qcrit fC (change vs fresh %, SERR)"; "no upset" means no charge up to the ceiling flips the output (the node is driven in that phase or recovers).

## DFFASRHQNx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.46 | 1.45 (-0.67%, 1.010) | 1.44 (-1.34%, 1.020) | 1.43 (-2.01%, 1.030) | 1.43 (-2.01%, 1.030) | 1.41 (-3.36%, 1.050) | 1.40 (-4.03%, 1.060) |
| MH | 1 | high | n-drain | 2.54 | 2.44 (-3.85%, 1.103) | 2.43 (-4.23%, 1.113) | 2.36 (-6.92%, 1.192) | 2.34 (-7.69%, 1.216) | 2.20 (-13.46%, 1.407) | 2.15 (-15.38%, 1.478) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 3.92 | 3.92 (+0.00%, 1.000) | 3.92 (+0.00%, 1.000) | 3.92 (+0.00%, 1.000) | 3.92 (+0.00%, 1.000) | 3.93 (+0.25%, 0.990) | 3.93 (+0.25%, 0.990) |
| MS | 1 | high | n-drain | 2.80 | 2.78 (-0.70%, 1.020) | 2.78 (-0.70%, 1.020) | 2.76 (-1.39%, 1.040) | 2.76 (-1.39%, 1.040) | 2.72 (-2.79%, 1.081) | 2.71 (-3.14%, 1.092) |
| MS | 0 | low | p-drain | 13.62 | 13.57 (-0.36%, 1.050) | 13.56 (-0.43%, 1.060) | 13.54 (-0.64%, 1.092) | 13.53 (-0.72%, 1.103) | 13.49 (-1.00%, 1.147) | 13.49 (-1.00%, 1.147) |
| MS | 1 | low | n-drain | 9.47 | 9.15 (-3.40%, 1.380) | 9.11 (-3.81%, 1.435) | 8.87 (-6.39%, 1.832) | 8.80 (-7.11%, 1.962) | 8.31 (-12.27%, 3.197) | 8.16 (-13.81%, 3.701) |
| SH | 0 | high | p-drain | 4.65 | 4.66 (+0.21%, 0.990) | 4.66 (+0.21%, 0.990) | 4.67 (+0.42%, 0.981) | 4.68 (+0.63%, 0.971) | 4.71 (+1.26%, 0.943) | 4.73 (+1.68%, 0.925) |
| SH | 1 | high | n-drain | 3.33 | 3.29 (-1.17%, 1.040) | 3.28 (-1.47%, 1.050) | 3.24 (-2.64%, 1.092) | 3.23 (-2.93%, 1.103) | 3.14 (-5.57%, 1.204) | 3.12 (-6.45%, 1.240) |
| SH | 0 | low | p-drain | 2.48 | 2.45 (-1.18%, 1.030) | 2.45 (-1.18%, 1.030) | 2.43 (-1.97%, 1.050) | 2.42 (-2.36%, 1.060) | 2.39 (-3.54%, 1.092) | 2.38 (-3.94%, 1.103) |
| SH | 1 | low | n-drain | 1.98 | 1.92 (-2.96%, 1.060) | 1.92 (-2.96%, 1.060) | 1.88 (-5.42%, 1.113) | 1.87 (-5.91%, 1.124) | 1.78 (-10.35%, 1.228) | 1.75 (-11.82%, 1.264) |
| SS | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 0 | low | p-drain | 2.89 | 2.89 (+0.00%, 1.000) | 2.89 (+0.00%, 1.000) | 2.90 (+0.34%, 0.990) | 2.90 (+0.34%, 0.990) | 2.90 (+0.34%, 0.990) | 2.90 (+0.34%, 0.990) |
| SS | 1 | low | n-drain | 2.29 | 2.26 (-1.70%, 1.040) | 2.25 (-2.13%, 1.050) | 2.22 (-3.40%, 1.081) | 2.20 (-4.25%, 1.103) | 2.12 (-7.66%, 1.192) | 2.09 (-8.94%, 1.228) |

## DFFHQNx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.73 | 1.71 (-1.13%, 1.020) | 1.71 (-1.13%, 1.020) | 1.71 (-1.13%, 1.020) | 1.70 (-1.70%, 1.030) | 1.69 (-2.26%, 1.040) | 1.68 (-2.83%, 1.050) |
| MH | 1 | high | n-drain | 1.38 | 1.34 (-2.84%, 1.040) | 1.33 (-3.55%, 1.050) | 1.30 (-5.67%, 1.081) | 1.29 (-6.38%, 1.092) | 1.22 (-11.35%, 1.169) | 1.20 (-12.77%, 1.192) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 3.11 | 3.11 (+0.00%, 1.000) | 3.11 (+0.00%, 1.000) | 3.11 (+0.00%, 1.000) | 3.11 (+0.00%, 1.000) | 3.11 (+0.00%, 1.000) | 3.11 (+0.00%, 1.000) |
| MS | 1 | high | n-drain | 2.68 | 2.65 (-1.09%, 1.030) | 2.64 (-1.46%, 1.040) | 2.62 (-2.19%, 1.060) | 2.61 (-2.56%, 1.071) | 2.57 (-4.01%, 1.113) | 2.55 (-4.74%, 1.135) |
| MS | 0 | low | p-drain | 7.01 | 7.01 (+0.00%, 1.000) | 7.01 (+0.00%, 1.000) | 7.01 (+0.00%, 1.000) | 7.01 (+0.00%, 1.000) | 7.02 (+0.14%, 0.990) | 7.02 (+0.14%, 0.990) |
| MS | 1 | low | n-drain | 6.46 | 6.23 (-3.48%, 1.252) | 6.20 (-3.93%, 1.289) | 6.03 (-6.66%, 1.537) | 5.97 (-7.56%, 1.629) | 5.62 (-12.86%, 2.293) | 5.52 (-14.52%, 2.554) |
| SH | 0 | high | p-drain | 3.74 | 3.75 (+0.26%, 0.990) | 3.75 (+0.26%, 0.990) | 3.76 (+0.52%, 0.981) | 3.77 (+0.78%, 0.971) | 3.79 (+1.31%, 0.952) | 3.80 (+1.57%, 0.943) |
| SH | 1 | high | n-drain | 3.10 | 3.04 (-1.89%, 1.060) | 3.04 (-1.89%, 1.060) | 2.99 (-3.47%, 1.113) | 2.97 (-4.10%, 1.135) | 2.87 (-7.26%, 1.252) | 2.84 (-8.20%, 1.289) |
| SH | 0 | low | p-drain | 1.85 | 1.84 (-0.53%, 1.010) | 1.84 (-0.53%, 1.010) | 1.83 (-1.06%, 1.020) | 1.82 (-1.59%, 1.030) | 1.81 (-2.12%, 1.040) | 1.80 (-2.65%, 1.050) |
| SH | 1 | low | n-drain | 1.51 | 1.47 (-2.58%, 1.040) | 1.47 (-2.58%, 1.040) | 1.45 (-4.52%, 1.071) | 1.44 (-5.16%, 1.081) | 1.37 (-9.68%, 1.158) | 1.35 (-10.97%, 1.181) |
| SS | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 0 | low | p-drain | 2.51 | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) | 2.52 (+0.39%, 0.990) | 2.52 (+0.39%, 0.990) | 2.52 (+0.39%, 0.990) |
| SS | 1 | low | n-drain | 2.10 | 2.06 (-1.86%, 1.040) | 2.05 (-2.33%, 1.050) | 2.02 (-3.72%, 1.081) | 2.00 (-4.65%, 1.103) | 1.93 (-7.91%, 1.181) | 1.90 (-9.30%, 1.216) |

## DFFLQx4

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 0 | low | p-drain | 1.75 | 1.74 (-0.56%, 1.010) | 1.73 (-1.12%, 1.020) | 1.73 (-1.12%, 1.020) | 1.72 (-1.68%, 1.030) | 1.71 (-2.23%, 1.040) | 1.70 (-2.79%, 1.050) |
| MH | 1 | low | n-drain | 1.41 | 1.36 (-3.47%, 1.050) | 1.36 (-3.47%, 1.050) | 1.32 (-6.25%, 1.092) | 1.31 (-6.95%, 1.103) | 1.24 (-11.81%, 1.181) | 1.22 (-13.20%, 1.204) |
| MS | 0 | high | p-drain | 7.70 | 7.70 (+0.00%, 1.000) | 7.69 (-0.13%, 1.010) | 7.69 (-0.13%, 1.010) | 7.69 (-0.13%, 1.010) | 7.68 (-0.25%, 1.020) | 7.68 (-0.25%, 1.020) |
| MS | 1 | high | n-drain | 7.17 | 6.93 (-3.27%, 1.264) | 6.90 (-3.68%, 1.302) | 6.73 (-6.13%, 1.552) | 6.67 (-6.95%, 1.645) | 6.31 (-11.99%, 2.362) | 6.20 (-13.49%, 2.630) |
| MS | 0 | low | p-drain | 3.33 | 3.32 (-0.29%, 1.010) | 3.32 (-0.29%, 1.010) | 3.31 (-0.59%, 1.020) | 3.31 (-0.59%, 1.020) | 3.31 (-0.59%, 1.020) | 3.32 (-0.29%, 1.010) |
| MS | 1 | low | n-drain | 2.86 | 2.83 (-1.02%, 1.030) | 2.83 (-1.02%, 1.030) | 2.80 (-2.05%, 1.060) | 2.79 (-2.39%, 1.071) | 2.75 (-3.75%, 1.113) | 2.74 (-4.10%, 1.124) |
| SH | 0 | high | p-drain | 2.13 | 2.11 (-0.92%, 1.020) | 2.11 (-0.92%, 1.020) | 2.10 (-1.38%, 1.030) | 2.09 (-1.83%, 1.040) | 2.07 (-2.75%, 1.060) | 2.06 (-3.21%, 1.071) |
| SH | 1 | high | n-drain | 1.78 | 1.74 (-2.20%, 1.040) | 1.74 (-2.20%, 1.040) | 1.71 (-3.85%, 1.071) | 1.70 (-4.39%, 1.081) | 1.63 (-8.24%, 1.158) | 1.61 (-9.34%, 1.181) |
| SH | 0 | low | p-drain | 4.32 | 4.33 (+0.23%, 0.990) | 4.33 (+0.23%, 0.990) | 4.34 (+0.45%, 0.981) | 4.35 (+0.68%, 0.971) | 4.38 (+1.36%, 0.943) | 4.38 (+1.58%, 0.934) |
| SH | 1 | low | n-drain | 3.58 | 3.53 (-1.64%, 1.060) | 3.52 (-1.91%, 1.071) | 3.46 (-3.54%, 1.135) | 3.44 (-4.09%, 1.158) | 3.33 (-7.08%, 1.289) | 3.29 (-8.17%, 1.340) |
| SS | 0 | high | p-drain | 2.51 | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) |
| SS | 1 | high | n-drain | 2.13 | 2.08 (-2.29%, 1.050) | 2.07 (-2.75%, 1.060) | 2.03 (-4.59%, 1.103) | 2.02 (-5.05%, 1.113) | 1.92 (-9.63%, 1.228) | 1.89 (-11.01%, 1.264) |
| SS | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

## DHLx2

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 0 | low | p-drain | 2.25 | 2.23 (-0.87%, 1.020) | 2.22 (-1.30%, 1.030) | 2.21 (-1.74%, 1.040) | 2.20 (-2.17%, 1.050) | 2.17 (-3.48%, 1.081) | 2.16 (-3.91%, 1.092) |
| MH | 1 | low | n-drain | 1.87 | 1.83 (-2.09%, 1.040) | 1.82 (-2.62%, 1.050) | 1.79 (-4.19%, 1.081) | 1.78 (-4.71%, 1.092) | 1.71 (-8.38%, 1.169) | 1.69 (-9.42%, 1.192) |
| net088 | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net088 | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net088 | 0 | low | p-drain | 2.46 | 2.46 (+0.00%, 1.000) | 2.46 (+0.00%, 1.000) | 2.46 (+0.00%, 1.000) | 2.46 (+0.00%, 1.000) | 2.46 (+0.00%, 1.000) | 2.46 (+0.00%, 1.000) |
| net088 | 1 | low | n-drain | 2.15 | 2.09 (-2.73%, 1.060) | 2.08 (-3.18%, 1.071) | 2.03 (-5.46%, 1.124) | 2.02 (-5.91%, 1.135) | 1.92 (-10.46%, 1.252) | 1.88 (-12.27%, 1.302) |

## DLLx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.93 | 1.91 (-1.01%, 1.020) | 1.91 (-1.01%, 1.020) | 1.89 (-2.02%, 1.040) | 1.89 (-2.02%, 1.040) | 1.87 (-3.54%, 1.071) | 1.87 (-3.54%, 1.071) |
| MH | 1 | high | n-drain | 1.57 | 1.53 (-2.48%, 1.040) | 1.53 (-2.48%, 1.040) | 1.50 (-4.35%, 1.071) | 1.49 (-4.97%, 1.081) | 1.44 (-8.70%, 1.147) | 1.42 (-9.94%, 1.169) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net085 | 0 | high | p-drain | 2.45 | 2.45 (+0.00%, 1.000) | 2.45 (+0.00%, 1.000) | 2.45 (+0.00%, 1.000) | 2.45 (+0.00%, 1.000) | 2.46 (+0.40%, 0.990) | 2.46 (+0.40%, 0.990) |
| net085 | 1 | high | n-drain | 2.11 | 2.06 (-2.31%, 1.050) | 2.06 (-2.31%, 1.050) | 2.02 (-4.17%, 1.092) | 2.00 (-5.09%, 1.113) | 1.92 (-8.80%, 1.204) | 1.89 (-10.19%, 1.240) |
| net085 | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net085 | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

## ICGx2

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 2.18 | 2.16 (-0.90%, 1.020) | 2.16 (-0.90%, 1.020) | 2.14 (-1.79%, 1.040) | 2.13 (-2.24%, 1.050) | 2.10 (-3.59%, 1.081) | 2.09 (-4.04%, 1.092) |
| MH | 1 | high | n-drain | 1.81 | 1.77 (-2.16%, 1.040) | 1.77 (-2.16%, 1.040) | 1.74 (-3.78%, 1.071) | 1.73 (-4.32%, 1.081) | 1.67 (-7.57%, 1.147) | 1.65 (-8.65%, 1.169) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 2.52 | 2.52 (+0.00%, 1.000) | 2.52 (+0.00%, 1.000) | 2.52 (+0.00%, 1.000) | 2.52 (+0.00%, 1.000) | 2.52 (+0.00%, 1.000) | 2.52 (+0.00%, 1.000) |
| MS | 1 | high | n-drain | 2.18 | 2.13 (-2.24%, 1.050) | 2.12 (-2.69%, 1.060) | 2.08 (-4.48%, 1.103) | 2.06 (-5.38%, 1.124) | 1.96 (-9.87%, 1.240) | 1.93 (-11.21%, 1.276) |
| MS | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

## SDFHx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | ac22mV Qcrit (fC) (change %, SERR) | dc22mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) | dc41mV Qcrit (fC) (change %, SERR) | ac77mV Qcrit (fC) (change %, SERR) | dc77mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.74 | 1.73 (-0.56%, 1.010) | 1.73 (-0.56%, 1.010) | 1.72 (-1.12%, 1.020) | 1.72 (-1.12%, 1.020) | 1.70 (-2.25%, 1.040) | 1.70 (-2.25%, 1.040) |
| MH | 1 | high | n-drain | 1.39 | 1.35 (-2.82%, 1.040) | 1.35 (-2.82%, 1.040) | 1.31 (-5.63%, 1.081) | 1.30 (-6.34%, 1.092) | 1.23 (-11.27%, 1.169) | 1.21 (-12.68%, 1.192) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 3.14 | 3.13 (-0.31%, 1.010) | 3.13 (-0.31%, 1.010) | 3.13 (-0.31%, 1.010) | 3.13 (-0.31%, 1.010) | 3.13 (-0.31%, 1.010) | 3.14 (+0.00%, 1.000) |
| MS | 1 | high | n-drain | 2.71 | 2.68 (-1.08%, 1.030) | 2.67 (-1.44%, 1.040) | 2.65 (-2.17%, 1.060) | 2.64 (-2.53%, 1.071) | 2.60 (-3.97%, 1.113) | 2.59 (-4.33%, 1.124) |
| MS | 0 | low | p-drain | 7.07 | 7.06 (-0.14%, 1.010) | 7.06 (-0.14%, 1.010) | 7.06 (-0.14%, 1.010) | 7.06 (-0.14%, 1.010) | 7.07 (+0.00%, 1.000) | 7.07 (+0.00%, 1.000) |
| MS | 1 | low | n-drain | 6.51 | 6.29 (-3.45%, 1.252) | 6.26 (-3.90%, 1.289) | 6.09 (-6.45%, 1.522) | 6.04 (-7.35%, 1.614) | 5.69 (-12.59%, 2.271) | 5.59 (-14.24%, 2.529) |
| SH | 0 | high | p-drain | 3.79 | 3.80 (+0.26%, 0.990) | 3.80 (+0.26%, 0.990) | 3.81 (+0.52%, 0.981) | 3.82 (+0.77%, 0.971) | 3.84 (+1.29%, 0.952) | 3.85 (+1.55%, 0.943) |
| SH | 1 | high | n-drain | 3.12 | 3.08 (-1.56%, 1.050) | 3.07 (-1.88%, 1.060) | 3.02 (-3.44%, 1.113) | 3.01 (-3.75%, 1.124) | 2.90 (-7.19%, 1.252) | 2.87 (-8.12%, 1.289) |
| SH | 0 | low | p-drain | 1.87 | 1.86 (-0.52%, 1.010) | 1.86 (-0.52%, 1.010) | 1.85 (-1.05%, 1.020) | 1.84 (-1.57%, 1.030) | 1.82 (-2.62%, 1.050) | 1.82 (-2.62%, 1.050) |
| SH | 1 | low | n-drain | 1.53 | 1.49 (-2.55%, 1.040) | 1.49 (-2.55%, 1.040) | 1.46 (-4.46%, 1.071) | 1.46 (-5.09%, 1.081) | 1.40 (-8.92%, 1.147) | 1.38 (-10.19%, 1.169) |
| SS | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 0 | low | p-drain | 2.48 | 2.48 (+0.00%, 1.000) | 2.48 (+0.00%, 1.000) | 2.49 (+0.39%, 0.990) | 2.49 (+0.39%, 0.990) | 2.49 (+0.39%, 0.990) | 2.49 (+0.39%, 0.990) |
| SS | 1 | low | n-drain | 2.08 | 2.04 (-1.88%, 1.040) | 2.03 (-2.35%, 1.050) | 1.99 (-4.22%, 1.092) | 1.98 (-4.70%, 1.103) | 1.90 (-8.45%, 1.192) | 1.88 (-9.86%, 1.228) |

