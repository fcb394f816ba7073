# Accuracy of Scathe R FF tables against the shipped NLDM

Written by `make accuracy` (report_accuracy) on 2026-12-17 from `R_FF_fresh_dc` (6 cells: BUFx2, DFFHQNx1, INVx1, INVx2, NAND2x1, NOR2x1; ngspice-45).
Error per table point = (Scathe - shipped) / shipped; constraint points whose shipped value is under 5 ps in magnitude are compared in ps (bound 2 ps). Bounds: median |error| 5% for delay and transition arcs, 10% for constraint arcs.
Model card: 7nm_FF.pm with card_compat 107: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md).
Before: accuracy_R_FF.md as it stood before this run (the kit's card as shipped (no model card line)); its line: "Written by `make accuracy` (report_accuracy) on 2026-12-16 from `R_FF_fresh_dc` (6 cells: BUFx2, DFFHQNx1, INVx1, INVx2, NAND2x1, NOR2x1; ngspice-45)."

| arc type | compared | points | median abs error | median before | worst error (at) | bound | pass |
|---|---|---|---|---|---|---|---|
| capacitance | relative | 27 | 0.87% | 1.09% | -3.51% (NOR2x1 A) | 5% | yes |
| cell_fall | relative | 392 | 2.43% | 4.75% | +15.95% (NAND2x1 Y <- A cell_fall) | 5% | yes |
| cell_rise | relative | 392 | 1.92% | 2.66% | +5.66% (NOR2x1 Y <- A cell_rise) | 5% | yes |
| fall_transition | relative | 392 | 0.99% | 1.76% | +4.93% (INVx2 Y <- A fall_transition) | 5% | yes |
| hold | ps | 44 | 1.21 ps | 1.73 ps | -3.52 ps (DFFHQNx1 D <- CLK rise_constraint) | 2 ps | yes |
| hold | relative | 54 | 9.32% | 13.22% | +53.06% (DFFHQNx1 D <- CLK rise_constraint) | 10% | yes |
| min_pulse_width | relative | 14 | 0.70% | 0.51% | -6.77% (DFFHQNx1 CLK <- CLK fall_constraint) | 10% | yes |
| rise_transition | relative | 392 | 1.00% | 1.16% | +5.09% (NOR2x1 Y <- A rise_transition) | 5% | yes |
| setup | ps | 28 | 0.85 ps | 2.57 ps | -2.92 ps (DFFHQNx1 D <- CLK fall_constraint) | 2 ps | yes |
| setup | relative | 70 | 9.33% | 14.56% | -77.71% (DFFHQNx1 D <- CLK rise_constraint) | 10% | yes |

Median |error| per cell (relative points only; ps-compared constraints are in the table above).

| cell | cell_rise | cell_fall | rise_transition | fall_transition | setup | hold | recovery | removal |
|---|---|---|---|---|---|---|---|---|
| BUFx2 | 2.5% | 2.5% | 0.9% | 1.0% | - | - | - | - |
| DFFHQNx1 | 2.1% | 2.8% | 1.0% | 1.2% | 9.3% | 9.3% | - | - |
| INVx1 | 2.0% | 2.6% | 0.9% | 1.0% | - | - | - | - |
| INVx2 | 2.2% | 2.9% | 1.0% | 1.0% | - | - | - | - |
| NAND2x1 | 1.4% | 2.2% | 1.0% | 1.1% | - | - | - | - |
| NOR2x1 | 1.7% | 1.9% | 1.2% | 1.0% | - | - | - | - |

The model card line above says how the kit's BSIM-CMG 107 cards were read by the 111.0.0 model; docs/CARD_TRANSLATION.md gives the translation and what it leaves (per-fin Idsat 2.2% below the ASAP7 paper from two 111 core changes, reports/devices_R_TT.md); README, Known gaps, the rest.

## Histograms of |error|

![histograms](accuracy_R_FF.png)

```
capacitance (relative, 27 points)
  0-1%          16 ########################
  1-2%           9 #############
  2-5%           2 ###
  5-10%          0 
  10-20%         0 
  >20%           0 
cell_fall (relative, 392 points)
  0-1%           2 
  1-2%         131 #############
  2-5%         245 #########################
  5-10%         13 #
  10-20%         1 
  >20%           0 
cell_rise (relative, 392 points)
  0-1%          13 #
  1-2%         195 ####################
  2-5%         182 ###################
  5-10%          2 
  10-20%         0 
  >20%           0 
fall_transition (relative, 392 points)
  0-1%         204 #####################
  1-2%         159 ################
  2-5%          29 ###
  5-10%          0 
  10-20%         0 
  >20%           0 
hold (ps, 44 points)
  0-0.5ps       10 #########
  0.5-1ps        9 ########
  1-2ps          8 #######
  2-5ps         17 ###############
  >5ps           0 
hold (relative, 54 points)
  0-1%           4 ###
  1-2%           7 #####
  2-5%           8 ######
  5-10%          9 #######
  10-20%        13 ##########
  >20%          13 ##########
min_pulse_width (relative, 14 points)
  0-1%           8 #######################
  1-2%           1 ###
  2-5%           4 ###########
  5-10%          1 ###
  10-20%         0 
  >20%           0 
rise_transition (relative, 392 points)
  0-1%         194 ####################
  1-2%         167 #################
  2-5%          30 ###
  5-10%          1 
  10-20%         0 
  >20%           0 
setup (ps, 28 points)
  0-0.5ps        6 #########
  0.5-1ps        9 #############
  1-2ps          5 #######
  2-5ps          8 ###########
  >5ps           0 
setup (relative, 70 points)
  0-1%           8 #####
  1-2%           3 ##
  2-5%          13 #######
  5-10%         14 ########
  10-20%        10 ######
  >20%          22 #############
```

## Morning answer: how much slower after ageing

No aged R_FF tables yet (char_timing with set_age -dvt 22mV/41mV/77mV).
