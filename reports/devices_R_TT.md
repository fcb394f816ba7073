# Device figures of the ASAP7 RVT cards in the BSIM-CMG 111 model

Written by `make device-report` (scripts/device_report.tcl) on 2026-12-17 (ngspice-45).
Per fin: 1 fin, l = 20 nm, TT, 25 C. Idsat at |Vgs| = |Vds| = 0.7 V; Vtsat (|Vds| = 0.7 V) and Vtlin (|Vds| = 50 mV) at |Id| = 10 nA per fin, interpolated in log Id (templates/device_iv.sp, 0.5 mV gate steps).
Reference: L. T. Clark et al., "ASAP: A 7-nm finFET predictive process design kit", Microelectronics Journal 53 (2016) 105-115, Tables 3-4 (HSPICE, BSIM-CMG 107 cards). Bounds (issue 13): Vt within 5 mV (the paper prints two decimals), Idsat within 3%.
`card_compat 107`: the card with its 107 fin widths restored (GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model, docs/CARD_TRANSLATION.md; Scathe's default). `none`: the kit's card as shipped.

| device | figure | published | card_compat 107 | error | within bound | as shipped (none) | error | within bound |
|---|---|---|---|---|---|---|---|---|
| nmos_rvt | idsat | 37.85 uA | 36.98 uA | -2.29% | yes | 35.87 uA | -5.24% | **no** |
| nmos_rvt | vtsat | 170.0 mV | 168.6 mV | -1.4 mV | yes | 184.0 mV | +14.0 mV | **no** |
| nmos_rvt | vtlin | 190.0 mV | 187.3 mV | -2.7 mV | yes | 200.6 mV | +10.6 mV | **no** |
| pmos_rvt | idsat | 32.88 uA | 32.17 uA | -2.16% | yes | 31.86 uA | -3.10% | **no** |
| pmos_rvt | vtsat | 160.0 mV | 160.1 mV | +0.1 mV | yes | 166.2 mV | +6.2 mV | **no** |
| pmos_rvt | vtlin | 190.0 mV | 186.8 mV | -3.2 mV | yes | 190.1 mV | +0.1 mV | yes |

## The same figures at FF and SS (no published reference; 0.7 V as above, the corner's temperature: FF 0 C, SS 100 C)

| corner | card_compat | nmos Idsat | nmos Vtsat | nmos Vtlin | pmos Idsat | pmos Vtsat | pmos Vtlin |
|---|---|---|---|---|---|---|---|
| TT | 107 | 36.98 uA | 168.6 mV | 187.3 mV | 32.17 uA | 160.1 mV | 186.8 mV |
| TT | none | 35.87 uA | 184.0 mV | 200.6 mV | 31.86 uA | 166.2 mV | 190.1 mV |
| FF | 107 | 48.38 uA | 176.8 mV | 194.9 mV | 43.70 uA | 175.8 mV | 204.7 mV |
| FF | none | 47.10 uA | 191.1 mV | 206.9 mV | 43.22 uA | 182.3 mV | 207.8 mV |
| SS | 107 | 27.81 uA | 124.0 mV | 147.1 mV | 22.69 uA | 96.3 mV | 123.9 mV |
| SS | none | 26.82 uA | 141.8 mV | 162.7 mV | 22.49 uA | 102.5 mV | 127.8 mV |

Why Idsat stays low after the translation, and what the translation changes: docs/CARD_TRANSLATION.md.
