# Accuracy of Scathe R TT tables against the shipped NLDM

Written by `make accuracy` (report_accuracy) on 2026-12-17 from `R_TT_fresh_dc` (12 cells: BUFx2, DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx2, INVx1, INVx2, NAND2x1, NOR2x1, SDFHx1; ngspice-45).
Error per table point = (Scathe - shipped) / shipped; constraint points whose shipped value is under 5 ps in magnitude are compared in ps (bound 2 ps). Bounds: median |error| 5% for delay and transition arcs, 10% for constraint arcs.
Shipped value: an arc of ours without `when` (the worst over the other inputs' levels) against the largest, at each point, of the shipped library's groups for the same arc (its `when` groups and its unconditional one); an arc with a `when` against the group with the same `when`.
Model card: 7nm_TT.pm with card_compat 107: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md).
Before: accuracy_R_TT.md as it stood before this run (7nm_TT.pm with card_compat 107: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md).); its line: "Written by `make accuracy` (report_accuracy) on 2026-12-17 from `R_TT_fresh_dc` (12 cells: BUFx2, DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx2, INVx1, INVx2, NAND2x1, NOR2x1, SDFHx1; ngspice-45)."

| arc type | compared | points | median abs error | median before | worst error (at) | bound | pass |
|---|---|---|---|---|---|---|---|
| capacitance | relative | 78 | 1.24% | 1.24% | -17.09% (DFFASRHQNx1 RESETN) | 5% | yes |
| cell_fall | relative | 833 | 3.00% | 3.07% | +6.87% (NAND2x1 Y <- A cell_fall) | 5% | yes |
| cell_rise | relative | 833 | 2.80% | 2.86% | +4.60% (DFFASRHQNx1 QN <- CLK cell_rise) | 5% | yes |
| fall_transition | relative | 833 | 1.81% | 1.82% | +5.88% (INVx2 Y <- A fall_transition) | 5% | yes |
| hold | ps | 205 | 1.33 ps | 1.33 ps | -3.53 ps (DLLx1 D <- CLK fall_constraint) | 2 ps | yes |
| hold | relative | 775 | 8.68% | 8.68% | +59.83% (DLLx1 D <- CLK rise_constraint) | 10% | yes |
| min_pulse_width | relative | 84 | 0.70% | 0.70% | -10.12% (DFFASRHQNx1 SETN <- SETN fall_constraint) | 10% | yes |
| recovery | ps | 6 | 0.78 ps | 0.78 ps | -2.73 ps (DFFASRHQNx1 SETN <- CLK rise_constraint) | 2 ps | yes |
| recovery | relative | 92 | 7.21% | 7.21% | -29.86% (DFFASRHQNx1 RESETN <- CLK rise_constraint) | 10% | yes |
| removal | ps | 2 | 0.08 ps | 0.08 ps | +0.15 ps (DFFASRHQNx1 SETN <- CLK rise_constraint) | 2 ps | yes |
| removal | relative | 96 | 3.24% | 3.24% | -12.74% (DFFASRHQNx1 SETN <- CLK rise_constraint) | 10% | yes |
| rise_transition | relative | 833 | 1.81% | 1.82% | +6.40% (NOR2x1 Y <- A rise_transition) | 5% | yes |
| setup | ps | 104 | 1.63 ps | 1.63 ps | -4.18 ps (DFFHQNx1 D <- CLK rise_constraint) | 2 ps | yes |
| setup | relative | 876 | 4.75% | 4.75% | -67.16% (DFFLQx4 D <- CLK fall_constraint) | 10% | yes |

Median |error| per cell (relative points only; ps-compared constraints are in the table above).

| cell | cell_rise | cell_fall | rise_transition | fall_transition | setup | hold | recovery | removal |
|---|---|---|---|---|---|---|---|---|
| BUFx2 | 2.9% | 2.9% | 1.7% | 1.8% | - | - | - | - |
| DFFASRHQNx1 | 2.7% | 3.2% | 1.7% | 2.0% | 6.4% | 5.6% | 7.2% | 3.2% |
| DFFHQNx1 | 2.8% | 3.4% | 1.9% | 2.0% | 10.3% | 5.3% | - | - |
| DFFLQx4 | 3.1% | 3.0% | 2.4% | 2.7% | 9.0% | 7.9% | - | - |
| DHLx2 | 2.9% | 3.2% | 1.8% | 1.8% | 6.8% | 9.1% | - | - |
| DLLx1 | 3.0% | 3.0% | 1.8% | 1.8% | 8.7% | 9.9% | - | - |
| ICGx2 | 2.5% | 2.5% | 1.8% | 1.8% | 2.2% | 6.8% | - | - |
| INVx1 | 2.7% | 2.9% | 1.7% | 1.7% | - | - | - | - |
| INVx2 | 2.8% | 2.9% | 1.7% | 1.8% | - | - | - | - |
| NAND2x1 | 2.6% | 3.0% | 1.7% | 1.8% | - | - | - | - |
| NOR2x1 | 2.6% | 2.8% | 2.0% | 1.7% | - | - | - | - |
| SDFHx1 | 3.1% | 3.5% | 1.9% | 2.2% | 4.7% | 12.5% | - | - |

The model card line above says how the kit's BSIM-CMG 107 cards were read by the 111.0.0 model; docs/CARD_TRANSLATION.md gives the translation and what it leaves (per-fin Idsat 2.2% below the ASAP7 paper from two 111 core changes, reports/devices_R_TT.md); README, Known gaps, the rest.

## Histograms of |error|

![histograms](accuracy_R_TT.png)

```
capacitance (relative, 78 points)
  0-1%          31 ################
  1-2%          31 ################
  2-5%          10 #####
  5-10%          3 ##
  10-20%         3 ##
  >20%           0 
cell_fall (relative, 833 points)
  0-1%           6 
  1-2%          13 #
  2-5%         810 #######################################
  5-10%          4 
  10-20%         0 
  >20%           0 
cell_rise (relative, 833 points)
  0-1%          13 #
  1-2%          28 #
  2-5%         792 ######################################
  5-10%          0 
  10-20%         0 
  >20%           0 
fall_transition (relative, 833 points)
  0-1%          52 ##
  1-2%         520 #########################
  2-5%         260 ############
  5-10%          1 
  10-20%         0 
  >20%           0 
hold (ps, 205 points)
  0-0.5ps       41 ########
  0.5-1ps       45 #########
  1-2ps         56 ###########
  2-5ps         63 ############
  >5ps           0 
hold (relative, 775 points)
  0-1%          47 ##
  1-2%          55 ###
  2-5%         145 #######
  5-10%        198 ##########
  10-20%       202 ##########
  >20%         128 #######
min_pulse_width (relative, 84 points)
  0-1%          57 ###########################
  1-2%           9 ####
  2-5%          13 ######
  5-10%          4 ##
  10-20%         1 
  >20%           0 
recovery (ps, 6 points)
  0-0.5ps        1 #######
  0.5-1ps        3 ####################
  1-2ps          0 
  2-5ps          2 #############
  >5ps           0 
recovery (relative, 92 points)
  0-1%          10 ####
  1-2%           9 ####
  2-5%          15 #######
  5-10%         25 ###########
  10-20%        24 ##########
  >20%           9 ####
removal (ps, 2 points)
  0-0.5ps        2 ########################################
  0.5-1ps        0 
  1-2ps          0 
  2-5ps          0 
  >5ps           0 
removal (relative, 96 points)
  0-1%          10 ####
  1-2%          13 #####
  2-5%          43 ##################
  5-10%         26 ###########
  10-20%         4 ##
  >20%           0 
rise_transition (relative, 833 points)
  0-1%          49 ##
  1-2%         556 ###########################
  2-5%         226 ###########
  5-10%          2 
  10-20%         0 
  >20%           0 
setup (ps, 104 points)
  0-0.5ps       13 #####
  0.5-1ps       11 ####
  1-2ps         44 #################
  2-5ps         36 ##############
  >5ps           0 
setup (relative, 876 points)
  0-1%         103 #####
  1-2%         109 #####
  2-5%         239 ###########
  5-10%        184 ########
  10-20%       158 #######
  >20%          83 ####
```

## Morning answer: how much slower after ageing

Shift of every table point, aged minus fresh (median, and largest in ps).

| cell | arc | age | stress | median ps | max ps | median % | every point slower | least shift (table, slews/load) |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | clk-to-Q | dvt22mV | AC | +2.30 | +13.71 | +3.02% | yes | +0.41 ps (cell_fall 320.0/0.72) |
| DFFHQNx1 | clk-to-Q | dvt41mV | AC | +4.50 | +27.19 | +5.97% | yes | +1.21 ps (cell_fall 320.0/0.72) |
| DFFHQNx1 | clk-to-Q | dvt77mV | AC | +9.29 | +58.00 | +12.63% | yes | +3.93 ps (cell_fall 320.0/0.72) |
| DFFHQNx1 | clk-to-Q | dvt22mV | DC | +2.61 | +15.52 | +3.42% | yes | +0.49 ps (cell_fall 320.0/0.72) |
| DFFHQNx1 | clk-to-Q | dvt41mV | DC | +5.11 | +31.04 | +6.81% | yes | +1.50 ps (cell_fall 320.0/0.72) |
| DFFHQNx1 | clk-to-Q | dvt77mV | DC | +10.73 | +67.46 | +14.65% | yes | +4.91 ps (cell_fall 320.0/0.72) |
| DFFHQNx1 | setup | dvt22mV | AC | +0.77 | +10.84 | +5.00% | **no**: 3 of 18 | -1.78 ps (rise_constraint 320.0/40.0) |
| DFFHQNx1 | setup | dvt41mV | AC | +1.48 | +19.85 | +8.72% | **no**: 2 of 18 | -2.85 ps (rise_constraint 320.0/40.0) |
| DFFHQNx1 | setup | dvt77mV | AC | +2.97 | +38.46 | +19.80% | **no**: 2 of 18 | -3.82 ps (rise_constraint 320.0/40.0) |
| DFFHQNx1 | setup | dvt22mV | DC | +0.87 | +12.05 | +5.56% | **no**: 3 of 18 | -1.87 ps (rise_constraint 320.0/40.0) |
| DFFHQNx1 | setup | dvt41mV | DC | +1.67 | +22.28 | +9.78% | **no**: 2 of 18 | -3.17 ps (rise_constraint 320.0/40.0) |
| DFFHQNx1 | setup | dvt77mV | DC | +3.51 | +43.17 | +26.99% | **no**: 2 of 18 | -3.88 ps (rise_constraint 320.0/40.0) |

Where setup does not grow: only rise_constraint with a slow rising data edge (constrained slew 160-320 ps), where the aged setup is smaller. Cause: the weaker p-devices lower the D-input trip point (341.4 mV fresh, 323.0 mV at 41 mV DC; DC sweep, `tests/cases/trip_dffhqn.tcl`), so a slow rising data edge is seen earlier and the 50%-to-50% setup shrinks although every delay grows. The decrease itself is confirmed by direct searches to 0.02 ps (`tests/cases/aged_setup_slowslew.tcl`, DFFHQNx1 rise_constraint at data slew 320 ps, clock slew 5/40/160 ps: fresh 36.82/26.56/15.56, 22 mV DC 35.08/24.66/14.15, 77 mV DC 33.36/22.67/12.86 ps). Equal values at fast slews are ties within the tables' 0.25 ps search resolution. Clk-to-Q grows at every point.

DC shifts more than AC in 6 of 6 (cell, arc, age) cases.
