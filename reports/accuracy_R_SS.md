# Accuracy of Scathe R SS tables against the shipped NLDM

Written by `make accuracy` (report_accuracy) on 2026-12-17 from `R_SS_fresh_dc` (6 cells: BUFx2, DFFHQNx1, INVx1, INVx2, NAND2x1, NOR2x1; ngspice-45).
Error per table point = (Scathe - shipped) / shipped; constraint points whose shipped value is under 5 ps in magnitude are compared in ps (bound 2 ps). Bounds: median |error| 5% for delay and transition arcs, 10% for constraint arcs.
Model card: 7nm_SS.pm with card_compat 107: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md).
Before: accuracy_R_SS.md as it stood before this run (the kit's card as shipped (no model card line)); its line: "Written by `make accuracy` (report_accuracy) on 2026-12-16 from `R_SS_fresh_dc` (6 cells: BUFx2, DFFHQNx1, INVx1, INVx2, NAND2x1, NOR2x1; ngspice-45)."

| arc type | compared | points | median abs error | median before | worst error (at) | bound | pass |
|---|---|---|---|---|---|---|---|
| capacitance | relative | 27 | 1.23% | 1.50% | -3.16% (NOR2x1 A) | 5% | yes |
| cell_fall | relative | 392 | 3.68% | 8.61% | -4.99% (INVx2 Y <- A cell_fall) | 5% | yes |
| cell_rise | relative | 392 | 3.58% | 4.51% | +4.80% (NOR2x1 Y <- A cell_rise) | 5% | yes |
| fall_transition | relative | 392 | 3.05% | 5.84% | +5.41% (INVx2 Y <- A fall_transition) | 5% | yes |
| hold | ps | 13 | 0.53 ps | 0.63 ps | -1.36 ps (DFFHQNx1 D <- CLK rise_constraint) | 2 ps | yes |
| hold | relative | 85 | 4.49% | 13.04% | +38.08% (DFFHQNx1 D <- CLK rise_constraint) | 10% | yes |
| min_pulse_width | relative | 14 | 0.98% | 2.23% | +3.24% (DFFHQNx1 CLK <- CLK rise_constraint) | 10% | yes |
| rise_transition | relative | 392 | 3.07% | 3.39% | +4.83% (INVx2 Y <- A rise_transition) | 5% | yes |
| setup | ps | 17 | 1.53 ps | 3.79 ps | +4.12 ps (DFFHQNx1 D <- CLK fall_constraint) | 2 ps | yes |
| setup | relative | 81 | 7.91% | 14.55% | -54.09% (DFFHQNx1 D <- CLK rise_constraint) | 10% | yes |

Median |error| per cell (relative points only; ps-compared constraints are in the table above).

| cell | cell_rise | cell_fall | rise_transition | fall_transition | setup | hold | recovery | removal |
|---|---|---|---|---|---|---|---|---|
| BUFx2 | 3.6% | 3.8% | 3.0% | 3.0% | - | - | - | - |
| DFFHQNx1 | 3.6% | 4.0% | 3.2% | 3.4% | 7.9% | 4.5% | - | - |
| INVx1 | 3.5% | 3.6% | 2.8% | 2.8% | - | - | - | - |
| INVx2 | 3.6% | 3.5% | 2.9% | 2.7% | - | - | - | - |
| NAND2x1 | 3.6% | 3.6% | 2.9% | 2.9% | - | - | - | - |
| NOR2x1 | 3.6% | 3.6% | 3.2% | 2.7% | - | - | - | - |

The model card line above says how the kit's BSIM-CMG 107 cards were read by the 111.0.0 model; docs/CARD_TRANSLATION.md gives the translation and what it leaves (per-fin Idsat 2.2% below the ASAP7 paper from two 111 core changes, reports/devices_R_TT.md); README, Known gaps, the rest.

## Histograms of |error|

![histograms](accuracy_R_SS.png)

```
capacitance (relative, 27 points)
  0-1%          11 ################
  1-2%          14 #####################
  2-5%           2 ###
  5-10%          0 
  10-20%         0 
  >20%           0 
cell_fall (relative, 392 points)
  0-1%           0 
  1-2%           2 
  2-5%         390 ########################################
  5-10%          0 
  10-20%         0 
  >20%           0 
cell_rise (relative, 392 points)
  0-1%           0 
  1-2%           9 #
  2-5%         383 #######################################
  5-10%          0 
  10-20%         0 
  >20%           0 
fall_transition (relative, 392 points)
  0-1%           5 #
  1-2%          62 ######
  2-5%         324 #################################
  5-10%          1 
  10-20%         0 
  >20%           0 
hold (ps, 13 points)
  0-0.5ps        6 ##################
  0.5-1ps        3 #########
  1-2ps          4 ############
  2-5ps          0 
  >5ps           0 
hold (relative, 85 points)
  0-1%           6 ###
  1-2%          13 ######
  2-5%          27 #############
  5-10%         21 ##########
  10-20%        11 #####
  >20%           7 ###
min_pulse_width (relative, 14 points)
  0-1%           7 ####################
  1-2%           5 ##############
  2-5%           2 ######
  5-10%          0 
  10-20%         0 
  >20%           0 
rise_transition (relative, 392 points)
  0-1%           5 #
  1-2%          46 #####
  2-5%         341 ###################################
  5-10%          0 
  10-20%         0 
  >20%           0 
setup (ps, 17 points)
  0-0.5ps        4 #########
  0.5-1ps        3 #######
  1-2ps          4 #########
  2-5ps          6 ##############
  >5ps           0 
setup (relative, 81 points)
  0-1%           9 ####
  1-2%           7 ###
  2-5%          15 #######
  5-10%         20 ##########
  10-20%        14 #######
  >20%          16 ########
```

## Morning answer: how much slower after ageing

No aged R_SS tables yet (char_timing with set_age -dvt 22mV/41mV/77mV).
