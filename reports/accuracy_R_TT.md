# Accuracy of Scathe R TT tables against the shipped NLDM

Written by `make accuracy` (report_accuracy) on 2026-12-16 from `R_TT_fresh_dc` (10 cells: BUFx2, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx2, INVx1, INVx2, NAND2x1, NOR2x1; ngspice-45).
Error per table point = (Scathe - shipped) / shipped; constraint points whose shipped value is under 5 ps in magnitude are compared in ps (bound 2 ps). Bounds: median |error| 5% for delay and transition arcs, 10% for constraint arcs.

| arc type | compared | points | median abs error | worst error (at) | bound | pass |
|---|---|---|---|---|---|---|
| capacitance | relative | 54 | 1.40% | -4.49% (NOR2x1 A) | 5% | yes |
| cell_fall | relative | 686 | 5.73% | +36.59% (NAND2x1 Y <- A cell_fall) | 5% | **no** |
| cell_rise | relative | 686 | 4.32% | +16.38% (ICGx2 GCLK <- CLK cell_rise) | 5% | yes |
| fall_transition | relative | 686 | 3.72% | +5.96% (INVx2 Y <- A fall_transition) | 5% | yes |
| hold | ps | 106 | 1.86 ps | -5.47 ps (DFFLQx4 D <- CLK rise_constraint) | 2 ps | yes |
| hold | relative | 482 | 19.93% | +197.60% (ICGx2 SE <- CLK rise_constraint) | 10% | **no** |
| min_pulse_width | relative | 42 | 0.70% | -11.97% (DFFHQNx1 CLK <- CLK fall_constraint) | 10% | yes |
| rise_transition | relative | 686 | 2.16% | +5.53% (NOR2x1 Y <- A rise_transition) | 5% | yes |
| setup | ps | 66 | 1.77 ps | -8.09 ps (DFFHQNx1 D <- CLK rise_constraint) | 2 ps | yes |
| setup | relative | 522 | 6.82% | +73.13% (DHLx2 D <- CLK rise_constraint) | 10% | yes |

## Histograms of |error|

![histograms](accuracy_R_TT.png)

```
capacitance (relative, 54 points)
  0-1%          16 ############
  1-2%          25 ###################
  2-5%          13 ##########
  5-10%          0 
  10-20%         0 
  >20%           0 
cell_fall (relative, 686 points)
  0-1%           0 
  1-2%           1 
  2-5%         134 ########
  5-10%        479 ############################
  10-20%        64 ####
  >20%           8 
cell_rise (relative, 686 points)
  0-1%           8 
  1-2%           8 
  2-5%         407 ########################
  5-10%        224 #############
  10-20%        39 ##
  >20%           0 
fall_transition (relative, 686 points)
  0-1%          29 ##
  1-2%          60 ###
  2-5%         589 ##################################
  5-10%          8 
  10-20%         0 
  >20%           0 
hold (ps, 106 points)
  0-0.5ps       16 ######
  0.5-1ps       21 ########
  1-2ps         18 #######
  2-5ps         47 ##################
  >5ps           4 ##
hold (relative, 482 points)
  0-1%          12 #
  1-2%          11 #
  2-5%          44 ####
  5-10%         61 #####
  10-20%       114 #########
  >20%         240 ####################
min_pulse_width (relative, 42 points)
  0-1%          25 ########################
  1-2%           3 ###
  2-5%           8 ########
  5-10%          4 ####
  10-20%         2 ##
  >20%           0 
rise_transition (relative, 686 points)
  0-1%          52 ###
  1-2%         159 #########
  2-5%         473 ############################
  5-10%          2 
  10-20%         0 
  >20%           0 
setup (ps, 66 points)
  0-0.5ps        8 #####
  0.5-1ps        8 #####
  1-2ps         20 ############
  2-5ps         26 ################
  >5ps           4 ##
setup (relative, 522 points)
  0-1%          42 ###
  1-2%          42 ###
  2-5%         127 ##########
  5-10%        133 ##########
  10-20%       104 ########
  >20%          74 ######
```

## Morning answer: how much slower after ageing

Shift of every table point, aged minus fresh (median, and largest in ps).

| cell | arc | age | stress | median ps | max ps | median % | every point slower |
|---|---|---|---|---|---|---|---|
| DFFHQNx1 | clk-to-Q | dvt22mV | AC | +2.38 | +13.99 | +3.05% | yes |
| DFFHQNx1 | clk-to-Q | dvt41mV | AC | +4.64 | +27.76 | +6.03% | yes |
| DFFHQNx1 | clk-to-Q | dvt77mV | AC | +9.55 | +59.29 | +12.77% | yes |
| DFFHQNx1 | clk-to-Q | dvt22mV | DC | +2.69 | +15.84 | +3.45% | yes |
| DFFHQNx1 | clk-to-Q | dvt41mV | DC | +5.27 | +31.70 | +6.88% | yes |
| DFFHQNx1 | clk-to-Q | dvt77mV | DC | +11.03 | +68.98 | +14.81% | yes |
| DFFHQNx1 | setup | dvt22mV | AC | +0.87 | +10.55 | +4.14% | **no** |
| DFFHQNx1 | setup | dvt41mV | AC | +1.63 | +20.21 | +8.25% | **no** |
| DFFHQNx1 | setup | dvt77mV | AC | +3.21 | +38.85 | +20.96% | **no** |
| DFFHQNx1 | setup | dvt22mV | DC | +0.87 | +11.95 | +5.79% | **no** |
| DFFHQNx1 | setup | dvt41mV | DC | +1.84 | +22.50 | +12.40% | **no** |
| DFFHQNx1 | setup | dvt77mV | DC | +3.58 | +43.42 | +26.45% | **no** |

DC shifts more than AC in 5 of 6 (cell, arc, age) cases. Not in: DFFHQNx1/setup/dvt22mV.
