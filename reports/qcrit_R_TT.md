# Critical charge, flavour R, corner TT

- Scathe critical charge, corner TT flavour R view extracted VDD 0.7 V temp 25 C; ngspice ngspice-45
- Strike: I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), tr = 1 ps, tf = 50 ps (reference 000); n-drain strike removes charge from a node held high, p-drain strike adds charge to a node held low
- Criterion: Qcrit = smallest collected charge that leaves the output (QN, Q or GCLK) on the opposite side of VDD/2 throughout [strike + 10 tf, strike + 12 tf]; bisection from [0, ceiling]; resolution 0.01 fC, ceiling 80.0 fC
- State: clock edges of 10 ps slew (normalized driver waveform), data and tied inputs at DC, output load 1 fF; strike on the extracted view
- SERR = exp((Qcrit_fresh - Qcrit_aged)/Qs) with Qs = 1 fC: references 000 (Eq. 6) and 001 (Eq. 2) write SERR = exp(Qcrit_fresh - Qcrit_aged) with Qcrit in fC, i.e. Qs = 1 fC implied; no 7 nm value is given; reported, not a pass mark
- Ages: fresh, dc41mV, ac41mV; dVth_AC = dVth_DC * 0.5^(1/6) (reaction-diffusion, see ageing.tcl)
- The kit has no ASYNC_DFFHx1 netlist; its asynchronous flop DFFASRHQNx1 (active-low RESETN/SETN, held inactive here) stands in for it.
- Independent check: 108 of 108 Qcrit values confirmed by direct runs at Qcrit +- 2 x resolution
- Run: 1141.5 s wall, 1572 decks run (cache hits not counted), at most 14 new decks per bisection

Cells: Qcrit in fC; an aged cell reads "Qcrit fC (change vs fresh %, SERR)"; "no upset" means no charge up to the ceiling flips the output (the node is driven in that phase or recovers).

## DFFHQNx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | dc41mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.73 | 1.70 (-1.70%, 1.030) | 1.70 (-1.70%, 1.030) |
| MH | 1 | high | n-drain | 1.38 | 1.29 (-6.38%, 1.092) | 1.30 (-5.67%, 1.081) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 3.11 | 3.11 (+0.00%, 1.000) | 3.11 (+0.00%, 1.000) |
| MS | 1 | high | n-drain | 2.68 | 2.61 (-2.56%, 1.071) | 2.62 (-2.19%, 1.060) |
| MS | 0 | low | p-drain | 7.01 | 7.01 (+0.00%, 1.000) | 7.01 (+0.00%, 1.000) |
| MS | 1 | low | n-drain | 6.45 | 5.97 (-7.42%, 1.614) | 6.03 (-6.51%, 1.522) |
| SH | 0 | high | p-drain | 3.74 | 3.77 (+0.78%, 0.971) | 3.76 (+0.52%, 0.981) |
| SH | 1 | high | n-drain | 3.10 | 2.97 (-4.10%, 1.135) | 2.99 (-3.47%, 1.113) |
| SH | 0 | low | p-drain | 1.85 | 1.82 (-1.59%, 1.030) | 1.83 (-1.06%, 1.020) |
| SH | 1 | low | n-drain | 1.51 | 1.44 (-5.16%, 1.081) | 1.45 (-4.52%, 1.071) |
| SS | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 0 | low | p-drain | 2.51 | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) |
| SS | 1 | low | n-drain | 2.10 | 2.00 (-4.65%, 1.103) | 2.02 (-3.72%, 1.081) |

## DHLx2

| node | stored | clock phase | polarity | fresh Qcrit (fC) | dc41mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 0 | low | p-drain | 2.25 | 2.20 (-2.17%, 1.050) | 2.21 (-1.74%, 1.040) |
| MH | 1 | low | n-drain | 1.87 | 1.78 (-4.71%, 1.092) | 1.79 (-4.19%, 1.081) |
| net088 | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net088 | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net088 | 0 | low | p-drain | 2.46 | 2.46 (+0.00%, 1.000) | 2.46 (+0.00%, 1.000) |
| net088 | 1 | low | n-drain | 2.15 | 2.02 (-5.91%, 1.135) | 2.03 (-5.46%, 1.124) |

## DLLx1

| node | stored | clock phase | polarity | fresh Qcrit (fC) | dc41mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 1.93 | 1.89 (-2.02%, 1.040) | 1.89 (-2.02%, 1.040) |
| MH | 1 | high | n-drain | 1.57 | 1.49 (-4.97%, 1.081) | 1.50 (-4.35%, 1.071) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net085 | 0 | high | p-drain | 2.45 | 2.45 (+0.00%, 1.000) | 2.45 (+0.00%, 1.000) |
| net085 | 1 | high | n-drain | 2.11 | 2.00 (-5.09%, 1.113) | 2.02 (-4.17%, 1.092) |
| net085 | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| net085 | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

## ICGx2

| node | stored | clock phase | polarity | fresh Qcrit (fC) | dc41mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | 2.18 | 2.13 (-2.24%, 1.050) | 2.14 (-1.79%, 1.040) |
| MH | 1 | high | n-drain | 1.81 | 1.73 (-4.32%, 1.081) | 1.74 (-3.78%, 1.071) |
| MH | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 0 | high | p-drain | 2.52 | 2.52 (+0.00%, 1.000) | 2.52 (+0.00%, 1.000) |
| MS | 1 | high | n-drain | 2.18 | 2.06 (-5.38%, 1.124) | 2.08 (-4.48%, 1.103) |
| MS | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MS | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

## DFFLQx4

| node | stored | clock phase | polarity | fresh Qcrit (fC) | dc41mV Qcrit (fC) (change %, SERR) | ac41mV Qcrit (fC) (change %, SERR) |
|---|---|---|---|---|---|---|
| MH | 0 | high | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 1 | high | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| MH | 0 | low | p-drain | 1.75 | 1.72 (-1.68%, 1.030) | 1.73 (-1.12%, 1.020) |
| MH | 1 | low | n-drain | 1.41 | 1.31 (-6.95%, 1.103) | 1.32 (-6.25%, 1.092) |
| MS | 0 | high | p-drain | 7.70 | 7.68 (-0.25%, 1.020) | 7.69 (-0.13%, 1.010) |
| MS | 1 | high | n-drain | 7.17 | 6.67 (-6.95%, 1.645) | 6.72 (-6.27%, 1.567) |
| MS | 0 | low | p-drain | 3.33 | 3.31 (-0.59%, 1.020) | 3.31 (-0.59%, 1.020) |
| MS | 1 | low | n-drain | 2.86 | 2.79 (-2.39%, 1.071) | 2.80 (-2.05%, 1.060) |
| SH | 0 | high | p-drain | 2.13 | 2.09 (-1.83%, 1.040) | 2.10 (-1.38%, 1.030) |
| SH | 1 | high | n-drain | 1.78 | 1.70 (-4.39%, 1.081) | 1.71 (-3.85%, 1.071) |
| SH | 0 | low | p-drain | 4.32 | 4.35 (+0.68%, 0.971) | 4.34 (+0.45%, 0.981) |
| SH | 1 | low | n-drain | 3.58 | 3.44 (-4.09%, 1.158) | 3.46 (-3.54%, 1.135) |
| SS | 0 | high | p-drain | 2.51 | 2.51 (+0.00%, 1.000) | 2.51 (+0.00%, 1.000) |
| SS | 1 | high | n-drain | 2.13 | 2.01 (-5.50%, 1.124) | 2.03 (-4.59%, 1.103) |
| SS | 0 | low | p-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |
| SS | 1 | low | n-drain | no upset <= 80.0 | no upset <= 80.0 | no upset <= 80.0 |

