# calc_path: example flop-to-flop paths

Written by `make path-report` (scripts/path_report.tcl) on 2026-12-17 03:11.
ngspice-45; OpenSTA 3.1.0; corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107.
Clock: ideal source at the clock port, period 500ps, 20ps input transition, propagated through the clock cells.
Wire load: 1 fF on every net of the examples (an assumption of the examples, not an extracted wire).

Columns: calc = calc_path over Scathe's table files; spice = one ngspice run of the whole path (the same prepared
extracted cells, wired as in the netlist, clock driven by the header's driver waveform); sta = OpenSTA report_checks
on the Liberty written from the very same table files (sta+sdf: after read_sdf of calc_path's SDF). Arrival is
clock-port edge to the capture D pin (50% crossings). Bounds: spice 10%, sta 1% (issue 6).

## fresh (no NBTI shift)

Table set `R_TT_fresh_dc`.

### path_inv3 (Example path 1: DFFHQNx1 -> 3 inverters -> DFFHQNx1 (calc_path, reports/paths.md, tests/path*.test))

Tables: DFFHQNx1 `R_TT_fresh_dc/DFFHQNx1.tcl` (build/tables), INVx1 `R_TT_fresh_dc/INVx1.tcl` (build/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | fall | 104.62 | 98.50 | +6.2% | 104.6153 | 104.6153 | 395.54 | 395.5359 | 395.5359 |
| fall | rise | 106.63 | 99.68 | +7.0% | 106.6287 | 106.6286 | 384.26 | 384.2583 | 384.2584 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 20.00 | 1.62 | 59.40 | 26.94 | 59.40 | 58.50 | 27.40 |
| rise | u1 | INVx1 | A->Y | rise/fall | 26.94 | 1.62 | 16.07 | 17.34 | 75.47 | 72.69 | 16.34 |
| rise | u2 | INVx1 | A->Y | fall/rise | 17.34 | 1.62 | 15.41 | 18.75 | 90.88 | 86.05 | 18.65 |
| rise | u3 | INVx1 | A->Y | rise/fall | 18.75 | 1.55 | 13.73 | 14.93 | 104.62 | 98.50 | 14.81 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 20.00 | 1.62 | 58.84 | 27.01 | 58.84 | 57.94 | 26.81 |
| fall | u1 | INVx1 | A->Y | fall/rise | 27.01 | 1.62 | 18.45 | 21.26 | 77.29 | 73.86 | 20.23 |
| fall | u2 | INVx1 | A->Y | rise/fall | 21.26 | 1.62 | 14.70 | 15.92 | 91.98 | 86.57 | 15.20 |
| fall | u3 | INVx1 | A->Y | fall/rise | 15.92 | 1.56 | 14.64 | 17.99 | 106.63 | 99.68 | 18.01 |

### path_mix5 (Example path 2: DFFHQNx1 -> NAND2/NOR2/BUF mix of 5 stages -> SDFHx1 (D; scan enable tied low))

Tables: DFFHQNx1 `R_TT_fresh_dc/DFFHQNx1.tcl` (build/tables), NAND2x1 `R_TT_fresh_dc/NAND2x1.tcl` (build/tables), NOR2x1 `R_TT_fresh_dc/NOR2x1.tcl` (build/tables), BUFx2 `R_TT_fresh_dc/BUFx2.tcl` (build/tables), SDFHx1 `R_TT_fresh_dc/SDFHx1.tcl` (build/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | rise | 147.85 | 139.15 | +6.3% | 147.8520 | 147.8521 | 331.58 | 331.5811 | 331.5811 |
| fall | fall | 163.35 | 152.64 | +7.0% | 163.3529 | 163.3529 | 321.99 | 321.9948 | 321.9948 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 20.00 | 1.97 | 61.42 | 30.05 | 61.42 | 59.64 | 31.13 |
| rise | u1 | NAND2x1 | A->Y | rise/fall | 30.05 | 1.96 | 17.02 | 18.23 | 78.44 | 74.76 | 18.07 |
| rise | u2 | NOR2x1 | A->Y | fall/rise | 18.23 | 1.53 | 16.60 | 19.16 | 95.04 | 90.20 | 19.56 |
| rise | u3 | BUFx2 | A->Y | rise/rise | 19.16 | 1.97 | 23.90 | 13.24 | 118.94 | 112.95 | 12.76 |
| rise | u4 | NAND2x1 | B->Y | rise/fall | 13.24 | 2.00 | 13.25 | 16.90 | 132.19 | 124.63 | 16.09 |
| rise | u5 | NOR2x1 | B->Y | fall/rise | 16.90 | 1.54 | 15.66 | 19.75 | 147.85 | 139.15 | 19.81 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 20.00 | 1.94 | 60.76 | 29.28 | 60.76 | 59.88 | 28.52 |
| fall | u1 | NAND2x1 | A->Y | fall/rise | 29.28 | 1.95 | 24.64 | 27.96 | 85.40 | 81.47 | 27.17 |
| fall | u2 | NOR2x1 | A->Y | rise/fall | 27.96 | 1.53 | 19.51 | 19.97 | 104.91 | 98.77 | 19.22 |
| fall | u3 | BUFx2 | A->Y | fall/fall | 19.97 | 1.97 | 25.72 | 11.75 | 130.63 | 122.56 | 11.31 |
| fall | u4 | NAND2x1 | B->Y | fall/rise | 11.75 | 2.00 | 16.57 | 22.20 | 147.20 | 137.44 | 22.96 |
| fall | u5 | NOR2x1 | B->Y | rise/fall | 22.20 | 1.53 | 16.16 | 16.31 | 163.35 | 152.64 | 16.84 |

### path_icg (Example path 3: through the ICG: DFFHQNx1 clocked by ICGx2 GCLK -> INVx1, BUFx2 -> DFFHQNx1)

Tables: ICGx2 `R_TT_fresh_dc/ICGx2.tcl` (build/tables), DFFHQNx1 `R_TT_fresh_dc/DFFHQNx1.tcl` (build/tables), INVx1 `R_TT_fresh_dc/INVx1.tcl` (build/tables), BUFx2 `R_TT_fresh_dc/BUFx2.tcl` (build/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | fall | 115.28 | 110.57 | +4.3% | 115.2775 | 115.2775 | 385.94 | 385.9363 | 385.9364 |
| fall | rise | 116.74 | 111.30 | +4.9% | 116.7408 | 116.7408 | 375.48 | 375.4750 | 375.4750 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | g0 | ICGx2 | CLK->GCLK | rise/rise | 20.00 | 1.47 | 19.67 | 10.67 | 19.67 | 19.32 | 10.48 |
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 10.67 | 1.62 | 56.22 | 26.94 | 75.89 | 74.46 | 27.49 |
| rise | u1 | INVx1 | A->Y | rise/fall | 26.94 | 1.53 | 15.74 | 16.86 | 91.64 | 88.33 | 15.93 |
| rise | u2 | BUFx2 | A->Y | fall/fall | 16.86 | 1.55 | 23.64 | 10.34 | 115.28 | 110.57 | 10.40 |
| fall | g0 | ICGx2 | CLK->GCLK | rise/rise | 20.00 | 1.47 | 19.67 | 10.67 | 19.67 | 19.32 | 10.42 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 10.67 | 1.62 | 55.62 | 27.01 | 75.29 | 73.85 | 26.84 |
| fall | u1 | INVx1 | A->Y | fall/rise | 27.01 | 1.53 | 18.06 | 20.61 | 93.35 | 89.42 | 19.62 |
| fall | u2 | BUFx2 | A->Y | rise/rise | 20.61 | 1.56 | 23.39 | 11.53 | 116.74 | 111.30 | 11.82 |

### path_inv3 without wire loads (loads = pin capacitances only, 0.5-0.6 fF)

| launch QN | calc arrival | spice arrival | calc vs spice |
|---|---|---|---|
| rise | 77.16 | 71.52 | +7.9% |
| fall | 77.94 | 71.57 | +8.9% |

The inverter stages come out slower in calc_path than in the chain: the tables are measured with the header's
normalized_driver_waveform (slow tail: from 50% to 90% takes 1.7x as long as from 10% to 50%), while an inverter
output driving 0.6 fF is a nearly symmetric edge; at such light loads the delay is dominated by the input edge
shape. With 1 fF of wire per net the same stages agree within the bound (tables above).

### Single-event transients (double-exponential strike current of char_qcrit, tr = 1 ps, tf as listed)

Width = 50%-of-VDD pulse width (ps). calc: struck-gate table (2 4 6 8 12 16 24 32 48 64 fC x 0.72 1.44 2.88 5.76 fF, or a direct run
where the 50% threshold lies inside the table cell), then per stage W_out = W_in - d_lead + d_trail over the NLDM tables;
masked when W_in < d_lead or when the struck pulse's swing is below 70.0% of VDD (measured, lib/scathe/set_prop.tcl).
Swing: the struck net's largest excursion from its steady level, in % of VDD (above 100%: the strike pushes the node
past the opposite rail). Latching: window = width at D - setup - hold; 'strike at' is the strike time after the launch
clock edge, latched when the pulse covers the capture edge from setup before to hold after (tables, not simulated).

| path | net | Q | tf | level | source | swing | per net: calc / spice width | calc masked at | spice crosses 50% at D | window | strike at | calc latched | spice latched | calc / spice latched, strike mid-window | calc / spice latched, 30 ps before it |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| path_inv3 | n1 | 16fC | 50ps | 1 | table | 194% | n1 98.78 / 98.30 (+0.5%); n2 108.92 / 107.91 (+0.9%); n3 112.81 / 111.74 (+1.0%) | - | 1 | 117.17 | 400ps | 1 | 1 | 414.2 ps: 1 / 1 | 325.6 ps: 0 / 0 |
| path_inv3 | n1 | 30fC | 50ps | 0 | table | 445% | n1 122.76 / 122.40 (+0.3%); n2 135.70 / 133.59 (+1.6%); n3 137.43 / 135.12 (+1.7%) | - | 1 | 114.89 | 400ps | 1 | 1 | 409.5 ps: 1 / 1 | 322.1 ps: 0 / 0 |
| path_inv3 | n1 | 6.5fC | 50ps | 1 | direct | 62% | n1 28.00 / 27.57 (+1.6%); n2 0.00 / 0.00; n3 0.00 / 0.00 | u2 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_inv3 | n1 | 8fC | 50ps | 0 | direct | 64% | n1 27.51 / 26.28 (+4.7%); n2 0.00 / 0.00; n3 0.00 / 0.00 | u2 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_mix5 | n2 | 20fC | 50ps | 1 | table | 195% | n2 112.47 / 112.39 (+0.1%); n3 123.76 / 124.93 (-0.9%); n4 120.81 / 122.24 (-1.2%); n5 120.40 / 121.57 (-1.0%) | - | 1 | 117.92 | 400ps | 1 | 1 | 370.3 ps: 1 / 1 | 281.4 ps: 0 / 0 |
| path_mix5 | n4 | 20fC | 50ps | 0 | table | 187% | n4 96.39 / 96.01 (+0.4%); n5 107.53 / 105.86 (+1.6%) | - | 1 | 107.18 | 400ps | 1 | 1 | 417.3 ps: 1 / 1 | 333.7 ps: 0 / 0 |
| path_mix5 | n3 | 8fC | 50ps | 0 | table | 23% | n3 0.00 / 0.00; n4 0.00 / 0.00; n5 0.00 / 0.00 | u3 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_icg | n1 | 20fC | 50ps | 1 | table | 228% | n1 108.56 / 109.15 (-0.5%); n2 120.50 / 122.44 (-1.6%) | - | 1 | 124.48 | 400ps | 1 | 1 | 417.1 ps: 1 / 1 | 324.9 ps: 0 / 0 |
| path_inv3 | n1 | 3fC | 5ps | 1 | direct | 126% | n1 23.47 / 22.42 (+4.7%); n2 26.79 / 25.81 (+3.8%); n3 28.11 / 27.29 (+3.0%) | - | 1 | 32.12 | 400ps | 0 | 0 | 458.4 ps: 1 / 1 | 412.3 ps: 0 / 0 |
| path_inv3 | n1 | 2.5fC | 5ps | 1 | direct | 99% (marginal: the struck pulse spends 7.16 ps beyond the far 10/90% level, less than the next stage's delay 10.97 ps) | n1 18.64 / 17.85 (+4.5%); n2 21.86 / 15.56 (+40.4%); n3 23.24 / 0.00 | - | 0 | 27.26 | 400ps | 0 | 0 | 459.6 ps: 1 / 0 | 416.0 ps: 0 / 0 |

Marginal rows are shown but not counted against the bounds: their pulse is not a full transition at the struck
net, which the NLDM propagation does not model (see lib/scathe/set_prop.tcl).

## NBTI dVth: DC-equivalent shift 41.0 mV, DC stress (ratio 1), law dVth_AC = dVth_DC * alpha^(1/6) (reaction-diffusion, Bhardwaj et al. CICC 2006), applied 41.00 mV on p-devices via DELVTRAND

Table set `R_TT_dvt41mV_dc`.

### path_inv3 (Example path 1: DFFHQNx1 -> 3 inverters -> DFFHQNx1 (calc_path, reports/paths.md, tests/path*.test))

Tables: DFFHQNx1 `R_TT_dvt41mV_dc/DFFHQNx1.tcl` (build/tables), INVx1 `R_TT_dvt41mV_dc/INVx1.tcl` (build/path/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | fall | 111.33 | 106.95 | +4.1% | 111.3273 | 111.3274 | 387.47 | 387.4687 | 387.4687 |
| fall | rise | 113.31 | 108.79 | +4.2% | 113.3142 | 113.3141 | 375.87 | 375.8679 | 375.8680 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 20.00 | 1.61 | 63.26 | 28.41 | 63.26 | 64.14 | 29.94 |
| rise | u1 | INVx1 | A->Y | rise/fall | 28.41 | 1.61 | 16.41 | 17.65 | 79.67 | 78.84 | 16.65 |
| rise | u2 | INVx1 | A->Y | fall/rise | 17.65 | 1.61 | 17.48 | 20.18 | 97.15 | 94.09 | 20.53 |
| rise | u3 | INVx1 | A->Y | rise/fall | 20.18 | 1.54 | 14.18 | 15.15 | 111.33 | 106.95 | 15.05 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 20.00 | 1.61 | 60.68 | 27.11 | 60.68 | 62.20 | 28.15 |
| fall | u1 | INVx1 | A->Y | fall/rise | 27.11 | 1.61 | 21.10 | 22.40 | 81.78 | 80.72 | 22.06 |
| fall | u2 | INVx1 | A->Y | rise/fall | 22.40 | 1.61 | 14.97 | 16.14 | 96.75 | 93.85 | 15.34 |
| fall | u3 | INVx1 | A->Y | fall/rise | 16.14 | 1.55 | 16.56 | 19.36 | 113.31 | 108.79 | 19.64 |

### path_mix5 (Example path 2: DFFHQNx1 -> NAND2/NOR2/BUF mix of 5 stages -> SDFHx1 (D; scan enable tied low))

Tables: DFFHQNx1 `R_TT_dvt41mV_dc/DFFHQNx1.tcl` (build/tables), NAND2x1 `R_TT_dvt41mV_dc/NAND2x1.tcl` (build/path/tables), NOR2x1 `R_TT_dvt41mV_dc/NOR2x1.tcl` (build/path/tables), BUFx2 `R_TT_dvt41mV_dc/BUFx2.tcl` (build/path/tables), SDFHx1 `R_TT_dvt41mV_dc/SDFHx1.tcl` (build/path/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | rise | 159.22 | 152.38 | +4.5% | 159.2247 | 159.2247 | 319.04 | 319.0363 | 319.0363 |
| fall | fall | 173.53 | 165.48 | +4.9% | 173.5259 | 173.5260 | 308.76 | 308.7637 | 308.7636 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 20.00 | 1.97 | 65.37 | 31.86 | 65.37 | 65.42 | 34.13 |
| rise | u1 | NAND2x1 | A->Y | rise/fall | 31.86 | 1.94 | 17.30 | 18.35 | 82.67 | 80.98 | 18.21 |
| rise | u2 | NOR2x1 | A->Y | fall/rise | 18.35 | 1.53 | 19.27 | 21.02 | 101.95 | 98.98 | 21.76 |
| rise | u3 | BUFx2 | A->Y | rise/rise | 21.02 | 1.96 | 25.86 | 14.46 | 127.80 | 123.57 | 13.90 |
| rise | u4 | NAND2x1 | B->Y | rise/fall | 14.46 | 1.98 | 13.61 | 17.05 | 141.41 | 135.55 | 15.92 |
| rise | u5 | NOR2x1 | B->Y | fall/rise | 17.05 | 1.50 | 17.81 | 21.15 | 159.22 | 152.38 | 21.82 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 20.00 | 1.93 | 62.45 | 29.33 | 62.45 | 64.26 | 29.86 |
| fall | u1 | NAND2x1 | A->Y | fall/rise | 29.33 | 1.93 | 27.83 | 29.76 | 90.28 | 89.10 | 29.88 |
| fall | u2 | NOR2x1 | A->Y | rise/fall | 29.76 | 1.53 | 19.91 | 20.04 | 110.19 | 106.91 | 19.17 |
| fall | u3 | BUFx2 | A->Y | fall/fall | 20.04 | 1.97 | 27.96 | 12.05 | 138.16 | 132.81 | 11.60 |
| fall | u4 | NAND2x1 | B->Y | fall/rise | 12.05 | 1.99 | 18.74 | 24.44 | 156.90 | 149.75 | 25.72 |
| fall | u5 | NOR2x1 | B->Y | rise/fall | 24.44 | 1.50 | 16.62 | 16.64 | 173.53 | 165.48 | 17.15 |

### path_icg (Example path 3: through the ICG: DFFHQNx1 clocked by ICGx2 GCLK -> INVx1, BUFx2 -> DFFHQNx1)

Tables: ICGx2 `R_TT_dvt41mV_dc/ICGx2.tcl` (build/path/tables), DFFHQNx1 `R_TT_dvt41mV_dc/DFFHQNx1.tcl` (build/tables), INVx1 `R_TT_dvt41mV_dc/INVx1.tcl` (build/path/tables), BUFx2 `R_TT_dvt41mV_dc/BUFx2.tcl` (build/path/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | fall | 123.47 | 120.30 | +2.6% | 123.4659 | 123.4659 | 376.71 | 376.7124 | 376.7124 |
| fall | rise | 124.57 | 121.34 | +2.7% | 124.5660 | 124.5660 | 365.94 | 365.9399 | 365.9398 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | g0 | ICGx2 | CLK->GCLK | rise/rise | 20.00 | 1.47 | 20.90 | 11.58 | 20.90 | 20.51 | 11.36 |
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 11.58 | 1.61 | 60.67 | 28.41 | 81.57 | 81.57 | 30.06 |
| rise | u1 | INVx1 | A->Y | rise/fall | 28.41 | 1.53 | 16.08 | 17.17 | 97.64 | 95.95 | 16.21 |
| rise | u2 | BUFx2 | A->Y | fall/fall | 17.17 | 1.54 | 25.82 | 10.65 | 123.47 | 120.30 | 10.75 |
| fall | g0 | ICGx2 | CLK->GCLK | rise/rise | 20.00 | 1.47 | 20.90 | 11.58 | 20.90 | 20.52 | 11.30 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 11.58 | 1.61 | 58.03 | 27.10 | 78.93 | 79.58 | 28.19 |
| fall | u1 | INVx1 | A->Y | fall/rise | 27.10 | 1.53 | 20.69 | 21.67 | 99.62 | 97.73 | 21.38 |
| fall | u2 | BUFx2 | A->Y | rise/rise | 21.67 | 1.55 | 24.95 | 12.52 | 124.57 | 121.34 | 12.75 |

### path_inv3 without wire loads (loads = pin capacitances only, 0.5-0.6 fF)

| launch QN | calc arrival | spice arrival | calc vs spice |
|---|---|---|---|
| rise | 83.41 | 77.66 | +7.4% |
| fall | 84.89 | 77.82 | +9.1% |

The inverter stages come out slower in calc_path than in the chain: the tables are measured with the header's
normalized_driver_waveform (slow tail: from 50% to 90% takes 1.7x as long as from 10% to 50%), while an inverter
output driving 0.6 fF is a nearly symmetric edge; at such light loads the delay is dominated by the input edge
shape. With 1 fF of wire per net the same stages agree within the bound (tables above).

### Single-event transients (double-exponential strike current of char_qcrit, tr = 1 ps, tf as listed)

Width = 50%-of-VDD pulse width (ps). calc: struck-gate table (2 4 6 8 12 16 24 32 48 64 fC x 0.72 1.44 2.88 5.76 fF, or a direct run
where the 50% threshold lies inside the table cell), then per stage W_out = W_in - d_lead + d_trail over the NLDM tables;
masked when W_in < d_lead or when the struck pulse's swing is below 70.0% of VDD (measured, lib/scathe/set_prop.tcl).
Swing: the struck net's largest excursion from its steady level, in % of VDD (above 100%: the strike pushes the node
past the opposite rail). Latching: window = width at D - setup - hold; 'strike at' is the strike time after the launch
clock edge, latched when the pulse covers the capture edge from setup before to hold after (tables, not simulated).

| path | net | Q | tf | level | source | swing | per net: calc / spice width | calc masked at | spice crosses 50% at D | window | strike at | calc latched | spice latched | calc / spice latched, strike mid-window | calc / spice latched, 30 ps before it |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| path_inv3 | n1 | 16fC | 50ps | 1 | table | 201% | n1 108.76 / 108.25 (+0.5%); n2 117.08 / 117.56 (-0.4%); n3 122.39 / 123.31 (-0.8%) | - | 1 | 125.52 | 400ps | 1 | 1 | 406.8 ps: 1 / 1 | 314.0 ps: 0 / 0 |
| path_inv3 | n1 | 30fC | 50ps | 0 | table | 446% | n1 123.54 / 123.40 (+0.1%); n2 139.59 / 137.61 (+1.4%); n3 139.80 / 138.06 (+1.3%) | - | 1 | 115.94 | 400ps | 1 | 1 | 405.6 ps: 1 / 1 | 317.7 ps: 0 / 0 |
| path_inv3 | n1 | 6.5fC | 50ps | 1 | direct | 73% (marginal: swing 73% of VDD is between 70% (masked below) and 90% (a full transition)) | n1 40.94 / 39.93 (+2.5%); n2 50.40 / 0.00; n3 58.39 / 0.00 | - | 0 | 61.78 | 400ps | 1 | 0 | 426.1 ps: 1 / 0 | 365.2 ps: 0 / 0 |
| path_inv3 | n1 | 8fC | 50ps | 0 | direct | 65% | n1 27.57 / 26.21 (+5.2%); n2 0.00 / 0.00; n3 0.00 / 0.00 | u2 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_mix5 | n2 | 20fC | 50ps | 1 | table | 198% | n2 124.76 / 124.53 (+0.2%); n3 135.38 / 138.18 (-2.0%); n4 130.50 / 133.84 (-2.5%); n5 131.74 / 134.96 (-2.4%) | - | 1 | 126.51 | 400ps | 1 | 1 | 358.9 ps: 1 / 1 | 265.6 ps: 0 / 0 |
| path_mix5 | n4 | 20fC | 50ps | 0 | table | 192% | n4 97.41 / 97.16 (+0.3%); n5 112.45 / 110.57 (+1.7%) | - | 1 | 109.53 | 400ps | 1 | 1 | 413.6 ps: 1 / 1 | 328.9 ps: 0 / 0 |
| path_mix5 | n3 | 8fC | 50ps | 0 | table | 23% | n3 0.00 / 0.00; n4 0.00 / 0.00; n5 0.00 / 0.00 | u3 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_icg | n1 | 20fC | 50ps | 1 | table | 238% | n1 118.42 / 119.01 (-0.5%); n2 129.65 / 133.43 (-2.8%) | - | 1 | 132.92 | 400ps | 1 | 1 | 410.4 ps: 1 / 1 | 314.0 ps: 0 / 0 |
| path_inv3 | n1 | 3fC | 5ps | 1 | table | 129% (marginal: the struck pulse spends 11.58 ps beyond the far 10/90% level, less than the next stage's delay 11.87 ps) | n1 23.19 / 25.65 (-9.6%); n2 26.28 / 29.56 (-11.1%); n3 29.16 / 33.29 (-12.4%) | - | 1 | 32.1 | 400ps | 0 | 0 | 454.4 ps: 1 / 1 | 408.4 ps: 0 / 0 |
| path_inv3 | n1 | 2.5fC | 5ps | 1 | table | 105% (marginal: the struck pulse spends 5.79 ps beyond the far 10/90% level, less than the next stage's delay 12.20 ps) | n1 18.94 / 20.51 (-7.6%); n2 22.10 / 18.94 (+16.7%); n3 25.15 / 9.14 (+175.2%) | - | 1 | 28.1 | 400ps | 0 | 0 | 455.6 ps: 1 / 0 | 411.5 ps: 0 / 0 |

Marginal rows are shown but not counted against the bounds: their pulse is not a full transition at the struck
net, which the NLDM propagation does not model (see lib/scathe/set_prop.tcl).

## Summary

89 checks, 0 outside their bound.
