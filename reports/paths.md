# calc_path: example flop-to-flop paths

Written by `make path-report` (scripts/path_report.tcl) on 2026-12-16 04:35.
ngspice-45; OpenSTA 3.1.0; corner TT flavour R view extracted VDD 0.7 V temp 25 C.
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
| rise | fall | 101.74 | 101.05 | +0.7% | 101.7435 | 101.7435 | 398.26 | 398.2630 | 398.2630 |
| fall | rise | 103.13 | 102.30 | +0.8% | 103.1330 | 103.1329 | 386.38 | 386.3787 | 386.3787 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 20.00 | 1.61 | 59.08 | 26.92 | 59.08 | 59.83 | 27.45 |
| rise | u1 | INVx1 | A->Y | rise/fall | 26.92 | 1.61 | 15.21 | 17.56 | 74.29 | 74.61 | 16.52 |
| rise | u2 | INVx1 | A->Y | fall/rise | 17.56 | 1.61 | 14.41 | 19.66 | 88.70 | 88.14 | 18.61 |
| rise | u3 | INVx1 | A->Y | rise/fall | 19.66 | 1.55 | 13.04 | 15.67 | 101.74 | 101.05 | 14.97 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 20.00 | 1.61 | 58.38 | 26.75 | 58.38 | 59.67 | 27.14 |
| fall | u1 | INVx1 | A->Y | fall/rise | 26.75 | 1.61 | 17.04 | 21.70 | 75.42 | 75.84 | 20.19 |
| fall | u2 | INVx1 | A->Y | rise/fall | 21.70 | 1.61 | 13.84 | 16.53 | 89.26 | 89.02 | 15.38 |
| fall | u3 | INVx1 | A->Y | fall/rise | 16.53 | 1.56 | 13.87 | 18.96 | 103.13 | 102.30 | 18.02 |

### path_mix5 (Example path 2: DFFHQNx1 -> NAND2/NOR2/BUF mix of 5 stages -> SDFHx1 (D; scan enable tied low))

Tables: DFFHQNx1 `R_TT_fresh_dc/DFFHQNx1.tcl` (build/tables), NAND2x1 `R_TT_fresh_dc/NAND2x1.tcl` (build/tables), NOR2x1 `R_TT_fresh_dc/NOR2x1.tcl` (build/tables), BUFx2 `R_TT_fresh_dc/BUFx2.tcl` (build/tables), SDFHx1 `R_TT_fresh_dc/SDFHx1.tcl` (build/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | rise | 145.35 | 142.55 | +2.0% | 145.3496 | 145.3495 | 333.32 | 333.3223 | 333.3224 |
| fall | fall | 160.99 | 156.56 | +2.8% | 160.9892 | 160.9892 | 323.54 | 323.5420 | 323.5420 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 20.00 | 1.97 | 61.00 | 29.98 | 61.00 | 60.93 | 31.16 |
| rise | u1 | NAND2x1 | A->Y | rise/fall | 29.98 | 1.96 | 17.07 | 18.49 | 78.07 | 76.76 | 18.27 |
| rise | u2 | NOR2x1 | A->Y | fall/rise | 18.49 | 1.53 | 15.79 | 19.92 | 93.86 | 92.35 | 19.52 |
| rise | u3 | BUFx2 | A->Y | rise/rise | 19.92 | 1.97 | 23.85 | 13.68 | 117.71 | 115.73 | 12.72 |
| rise | u4 | NAND2x1 | B->Y | rise/fall | 13.68 | 2.00 | 13.01 | 17.71 | 130.72 | 127.83 | 16.34 |
| rise | u5 | NOR2x1 | B->Y | fall/rise | 17.71 | 1.47 | 14.63 | 20.20 | 145.35 | 142.55 | 19.87 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 20.00 | 1.93 | 60.10 | 28.96 | 60.10 | 61.64 | 28.89 |
| fall | u1 | NAND2x1 | A->Y | fall/rise | 28.96 | 1.95 | 23.92 | 28.70 | 84.02 | 83.51 | 26.99 |
| fall | u2 | NOR2x1 | A->Y | rise/fall | 28.70 | 1.53 | 19.51 | 20.70 | 103.53 | 101.40 | 19.42 |
| fall | u3 | BUFx2 | A->Y | fall/fall | 20.70 | 1.97 | 25.67 | 12.16 | 129.20 | 125.75 | 11.44 |
| fall | u4 | NAND2x1 | B->Y | fall/rise | 12.16 | 2.00 | 16.27 | 23.26 | 145.48 | 140.80 | 22.84 |
| fall | u5 | NOR2x1 | B->Y | rise/fall | 23.26 | 1.49 | 15.51 | 17.08 | 160.99 | 156.56 | 17.08 |

### path_icg (Example path 3: the launch flop is clocked through ICGx2 (enable tied high), so the path's)

Tables: ICGx2 `R_TT_fresh_dc/ICGx2.tcl` (build/tables), DFFHQNx1 `R_TT_fresh_dc/DFFHQNx1.tcl` (build/tables), INVx1 `R_TT_fresh_dc/INVx1.tcl` (build/tables), BUFx2 `R_TT_fresh_dc/BUFx2.tcl` (build/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | fall | 119.85 | 113.48 | +5.6% | 119.8510 | 119.8509 | 381.38 | 381.3778 | 381.3779 |
| fall | rise | 120.69 | 114.31 | +5.6% | 120.6867 | 120.6867 | 370.30 | 370.2950 | 370.2950 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | g0 | ICGx2 | CLK->GCLK | rise/rise | 20.00 | 1.47 | 23.58 | 16.64 | 23.58 | 19.91 | 10.44 |
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 16.64 | 1.61 | 57.97 | 26.78 | 81.55 | 76.24 | 27.55 |
| rise | u1 | INVx1 | A->Y | rise/fall | 26.78 | 1.53 | 14.84 | 17.01 | 96.38 | 90.69 | 16.04 |
| rise | u2 | BUFx2 | A->Y | fall/fall | 17.01 | 1.55 | 23.47 | 10.66 | 119.85 | 113.48 | 10.51 |
| fall | g0 | ICGx2 | CLK->GCLK | rise/rise | 20.00 | 1.47 | 23.58 | 16.64 | 23.58 | 19.92 | 10.39 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 16.64 | 1.61 | 57.27 | 26.59 | 80.85 | 76.04 | 27.20 |
| fall | u1 | INVx1 | A->Y | fall/rise | 26.59 | 1.53 | 16.61 | 20.98 | 97.45 | 91.85 | 19.59 |
| fall | u2 | BUFx2 | A->Y | rise/rise | 20.98 | 1.56 | 23.24 | 11.96 | 120.69 | 114.31 | 11.87 |

### path_inv3 without wire loads (loads = pin capacitances only, 0.5-0.6 fF)

| launch QN | calc arrival | spice arrival | calc vs spice |
|---|---|---|---|
| rise | 77.46 | 73.34 | +5.6% |
| fall | 78.39 | 73.55 | +6.6% |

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
| path_inv3 | n1 | 16fC | 50ps | 1 | table | 196% | n1 99.73 / 99.25 (+0.5%); n2 108.48 / 109.63 (-1.0%); n3 111.43 / 113.31 (-1.7%) | - | 1 | 115.85 | 400ps | 1 | 1 | 415.5 ps: 1 / 1 | 327.6 ps: 0 / 0 |
| path_inv3 | n1 | 30fC | 50ps | 0 | table | 450% | n1 124.97 / 124.68 (+0.2%); n2 135.80 / 135.93 (-0.1%); n3 137.11 / 137.84 (-0.5%) | - | 1 | 112.3 | 400ps | 1 | 1 | 409.6 ps: 1 / 1 | 323.5 ps: 0 / 0 |
| path_inv3 | n1 | 6.5fC | 50ps | 1 | direct | 62% | n1 28.48 / 28.02 (+1.7%); n2 0.00 / 0.00; n3 0.00 / 0.00 | u2 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_inv3 | n1 | 8fC | 50ps | 0 | table | 69% | n1 29.43 / 29.17 (+0.9%); n2 0.00 / 0.00; n3 0.00 / 0.00 | u2 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_mix5 | n2 | 20fC | 50ps | 1 | table | 196% | n2 113.40 / 113.31 (+0.1%); n3 124.69 / 126.47 (-1.4%); n4 121.71 / 124.06 (-1.9%); n5 120.88 / 123.02 (-1.7%) | - | 1 | 118.07 | 400ps | 1 | 1 | 370.5 ps: 1 / 1 | 281.5 ps: 0 / 0 |
| path_mix5 | n4 | 20fC | 50ps | 0 | table | 189% | n4 99.04 / 98.63 (+0.4%); n5 108.39 / 108.51 (-0.1%) | - | 1 | 105.57 | 400ps | 1 | 1 | 416.7 ps: 1 / 1 | 333.9 ps: 0 / 0 |
| path_mix5 | n3 | 8fC | 50ps | 0 | table | 23% | n3 0.00 / 0.00; n4 0.00 / 0.00; n5 0.00 / 0.00 | u3 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_icg | n1 | 20fC | 50ps | 1 | table | 230% | n1 109.48 / 110.08 (-0.5%); n2 121.23 / 124.01 (-2.2%) | - | 1 | 125.5 | 400ps | 1 | 1 | 416.7 ps: 1 / 1 | 323.9 ps: 0 / 0 |
| path_inv3 | n1 | 3fC | 5ps | 1 | error: can't use non-numeric string as operand of "*" ||||||||||
| path_inv3 | n1 | 2.5fC | 5ps | 1 | error: can't use non-numeric string as operand of "*" ||||||||||

Marginal rows are shown but not counted against the bounds: their pulse is not a full transition at the struck
net, which the NLDM propagation does not model (see lib/scathe/set_prop.tcl).

## NBTI dVth: DC-equivalent shift 41.0 mV, DC stress (ratio 1), law dVth_AC = dVth_DC * alpha^(1/6) (reaction-diffusion, Bhardwaj et al. CICC 2006), applied 41.00 mV on p-devices via DELVTRAND

Table set `R_TT_dvt41mV_dc`.

### path_inv3 (Example path 1: DFFHQNx1 -> 3 inverters -> DFFHQNx1 (calc_path, reports/paths.md, tests/path*.test))

Tables: DFFHQNx1 `R_TT_dvt41mV_dc/DFFHQNx1.tcl` (build/path/tables), INVx1 `R_TT_dvt41mV_dc/INVx1.tcl` (build/path/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | fall | 116.57 | 109.78 | +6.2% | 116.5668 | 116.5668 | 382.87 | 382.8713 | 382.8714 |
| fall | rise | 119.59 | 111.70 | +7.1% | 119.5865 | 119.5865 | 369.83 | 369.8322 | 369.8322 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 20.00 | 1.61 | 66.66 | 29.61 | 66.66 | 65.63 | 30.02 |
| rise | u1 | INVx1 | A->Y | rise/fall | 29.61 | 1.61 | 17.44 | 18.05 | 84.11 | 80.97 | 16.80 |
| rise | u2 | INVx1 | A->Y | fall/rise | 18.05 | 1.61 | 17.80 | 20.24 | 101.91 | 96.43 | 20.49 |
| rise | u3 | INVx1 | A->Y | rise/fall | 20.24 | 1.52 | 14.66 | 15.17 | 116.57 | 109.78 | 15.26 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 20.00 | 1.61 | 65.09 | 29.10 | 65.09 | 64.11 | 28.47 |
| fall | u1 | INVx1 | A->Y | fall/rise | 29.10 | 1.61 | 22.06 | 22.86 | 87.14 | 82.92 | 22.01 |
| fall | u2 | INVx1 | A->Y | rise/fall | 22.86 | 1.61 | 15.67 | 16.37 | 102.81 | 96.56 | 15.54 |
| fall | u3 | INVx1 | A->Y | fall/rise | 16.37 | 1.54 | 16.77 | 19.33 | 119.59 | 111.70 | 19.71 |

### path_mix5 (Example path 2: DFFHQNx1 -> NAND2/NOR2/BUF mix of 5 stages -> SDFHx1 (D; scan enable tied low))

Tables: DFFHQNx1 `R_TT_dvt41mV_dc/DFFHQNx1.tcl` (build/path/tables), NAND2x1 `R_TT_dvt41mV_dc/NAND2x1.tcl` (build/path/tables), NOR2x1 `R_TT_dvt41mV_dc/NOR2x1.tcl` (build/path/tables), BUFx2 `R_TT_dvt41mV_dc/BUFx2.tcl` (build/path/tables), SDFHx1 `R_TT_dvt41mV_dc/SDFHx1.tcl` (build/path/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | rise | 165.61 | 156.15 | +6.1% | 165.6141 | 165.6141 | 312.36 | 312.3612 | 312.3613 |
| fall | fall | 181.64 | 169.82 | +7.0% | 181.6414 | 181.6414 | 306.82 | 306.8219 | 306.8220 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 20.00 | 1.96 | 68.94 | 33.09 | 68.94 | 66.86 | 34.19 |
| rise | u1 | NAND2x1 | A->Y | rise/fall | 33.09 | 1.93 | 18.45 | 18.64 | 87.39 | 83.20 | 18.41 |
| rise | u2 | NOR2x1 | A->Y | fall/rise | 18.64 | 1.53 | 19.52 | 21.05 | 106.91 | 101.39 | 21.70 |
| rise | u3 | BUFx2 | A->Y | rise/rise | 21.05 | 1.96 | 26.53 | 14.54 | 133.44 | 126.65 | 13.88 |
| rise | u4 | NAND2x1 | B->Y | rise/fall | 14.54 | 1.98 | 14.13 | 17.27 | 147.57 | 139.08 | 16.18 |
| rise | u5 | NOR2x1 | B->Y | fall/rise | 17.27 | 1.49 | 18.05 | 21.14 | 165.61 | 156.15 | 21.85 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 20.00 | 1.92 | 67.09 | 31.35 | 67.09 | 66.20 | 30.20 |
| fall | u1 | NAND2x1 | A->Y | fall/rise | 31.35 | 1.92 | 28.93 | 30.04 | 96.02 | 91.36 | 29.69 |
| fall | u2 | NOR2x1 | A->Y | rise/fall | 30.04 | 1.53 | 20.77 | 20.18 | 116.79 | 109.81 | 19.34 |
| fall | u3 | BUFx2 | A->Y | fall/fall | 20.18 | 1.96 | 28.59 | 12.23 | 145.38 | 136.33 | 11.73 |
| fall | u4 | NAND2x1 | B->Y | fall/rise | 12.23 | 1.98 | 18.99 | 24.50 | 164.37 | 153.47 | 25.57 |
| fall | u5 | NOR2x1 | B->Y | rise/fall | 24.50 | 1.49 | 17.27 | 16.74 | 181.64 | 169.82 | 17.36 |

### path_icg (Example path 3: the launch flop is clocked through ICGx2 (enable tied high), so the path's)

Tables: ICGx2 `R_TT_dvt41mV_dc/ICGx2.tcl` (build/path/tables), DFFHQNx1 `R_TT_dvt41mV_dc/DFFHQNx1.tcl` (build/path/tables), INVx1 `R_TT_dvt41mV_dc/INVx1.tcl` (build/path/tables), BUFx2 `R_TT_dvt41mV_dc/BUFx2.tcl` (build/path/tables).
OpenSTA: exit 0/0, 0 warnings or errors.

| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |
|---|---|---|---|---|---|---|---|---|---|
| rise | fall | 128.66 | 123.52 | +4.2% | 128.6593 | 128.6593 | 372.13 | 372.1347 | 372.1346 |
| fall | rise | 130.81 | 124.68 | +4.9% | 130.8108 | 130.8108 | 360.26 | 360.2627 | 360.2626 |

Per stage (ps, fF; spice arrival/slew at the stage output net):

| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | g0 | ICGx2 | CLK->GCLK | rise/rise | 20.00 | 1.46 | 21.50 | 11.53 | 21.50 | 21.12 | 11.35 |
| rise | l0 | DFFHQNx1 | CLK->QN | rise/rise | 11.53 | 1.61 | 63.61 | 29.54 | 85.10 | 83.56 | 30.13 |
| rise | u1 | INVx1 | A->Y | rise/fall | 29.54 | 1.53 | 17.08 | 17.53 | 102.18 | 98.57 | 16.36 |
| rise | u2 | BUFx2 | A->Y | fall/fall | 17.53 | 1.52 | 26.48 | 10.73 | 128.66 | 123.52 | 10.86 |
| fall | g0 | ICGx2 | CLK->GCLK | rise/rise | 20.00 | 1.46 | 21.50 | 11.53 | 21.50 | 21.13 | 11.30 |
| fall | l0 | DFFHQNx1 | CLK->QN | rise/fall | 11.53 | 1.61 | 61.99 | 28.98 | 83.49 | 81.99 | 28.51 |
| fall | u1 | INVx1 | A->Y | fall/rise | 28.98 | 1.53 | 21.60 | 22.11 | 105.09 | 100.42 | 21.35 |
| fall | u2 | BUFx2 | A->Y | rise/rise | 22.11 | 1.54 | 25.72 | 12.56 | 130.81 | 124.68 | 12.79 |

### path_inv3 without wire loads (loads = pin capacitances only, 0.5-0.6 fF)

| launch QN | calc arrival | spice arrival | calc vs spice |
|---|---|---|---|
| rise | 85.96 | 79.70 | +7.8% |
| fall | 87.43 | 80.06 | +9.2% |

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
| path_inv3 | n1 | 16fC | 50ps | 1 | table | 203% | n1 109.92 / 109.43 (+0.4%); n2 119.10 / 119.50 (-0.3%); n3 124.05 / 125.13 (-0.9%) | - | 1 | 128.14 | 400ps | 1 | 1 | 405.6 ps: 1 / 1 | 311.5 ps: 0 / 0 |
| path_inv3 | n1 | 30fC | 50ps | 0 | table | 451% | n1 125.79 / 125.71 (+0.1%); n2 141.48 / 140.00 (+1.1%); n3 141.95 / 140.84 (+0.8%) | - | 1 | 118.01 | 400ps | 1 | 1 | 404.4 ps: 1 / 1 | 315.4 ps: 0 / 0 |
| path_inv3 | n1 | 6.5fC | 50ps | 1 | direct | 73% (marginal: swing 73% of VDD is between 70% (masked below) and 90% (a full transition)) | n1 41.62 / 40.53 (+2.7%); n2 52.89 / 0.00; n3 60.60 / 0.00 | - | 0 | 64.91 | 400ps | 1 | 0 | 424.6 ps: 1 / 0 | 362.2 ps: 0 / 0 |
| path_inv3 | n1 | 8fC | 50ps | 0 | table | 69% | n1 29.54 / 29.10 (+1.5%); n2 0.00 / 0.00; n3 0.00 / 0.00 | u2 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_mix5 | n2 | 20fC | 50ps | 1 | table | 200% | n2 125.87 / 125.63 (+0.2%); n3 137.01 / 139.92 (-2.1%); n4 132.38 / 135.84 (-2.5%); n5 133.20 / 136.58 (-2.5%) | - | 1 | 134.55 | 400ps | 1 | 1 | 359.6 ps: 1 / 1 | 262.4 ps: 0 / 0 |
| path_mix5 | n4 | 20fC | 50ps | 0 | table | 194% | n4 100.13 / 99.82 (+0.3%); n5 114.89 / 113.27 (+1.4%) | - | 1 | 118.63 | 400ps | 1 | 1 | 415.1 ps: 1 / 1 | 325.8 ps: 0 / 0 |
| path_mix5 | n3 | 8fC | 50ps | 0 | table | 23% | n3 0.00 / 0.00; n4 0.00 / 0.00; n5 0.00 / 0.00 | u3 | 0 | 0.0 | 400ps | 0 | 0 | - | - |
| path_icg | n1 | 20fC | 50ps | 1 | table | 241% | n1 119.56 / 120.16 (-0.5%); n2 131.34 / 135.23 (-2.9%) | - | 1 | 135.09 | 400ps | 1 | 1 | 409.5 ps: 1 / 1 | 312.0 ps: 0 / 0 |
| path_inv3 | n1 | 3fC | 5ps | 1 | error: can't use non-numeric string as operand of "*" ||||||||||
| path_inv3 | n1 | 2.5fC | 5ps | 1 | error: can't use non-numeric string as operand of "*" ||||||||||

Marginal rows are shown but not counted against the bounds: their pulse is not a full transition at the struck
net, which the NLDM propagation does not model (see lib/scathe/set_prop.tcl).

## Summary

83 checks, 0 outside their bound.
