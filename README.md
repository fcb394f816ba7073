# Scathe

Ageing-aware characterisation of ASAP7 sequential cells with ngspice: how much slower clk-to-Q
and setup are on an NBTI-aged die, and how much charge flips a storage node.

```sh
make setup example      # installs what is missing (Debian: tcllib tcllib-critcl gnuplot-nox) and runs examples/default.tcl:
                        # DFFHQNx1 clk-to-Q, setup, hold, min_pulse_width and slave-node Qcrit fresh and at 22/41/77 mV DC and AC
make test               # installs what is missing and runs the whole test suite (what .ci/run calls)
```

One cell from netlist to a Liberty file that OpenSTA reads: save these five lines as `inv.tcl` and run
`bin/scathe inv.tcl` from the repository root (INVx1 on the header's 3x3 sample grid: 12 ngspice decks,
1.1 s on 2 cores, 2026-12-17; without `-points sample` the full 7x7 grid):
```tcl
load_cells INVx1                     ;# the cell's definition, cells/comb.tcl
char_timing INVx1 -points sample     ;# -> build/tables/R_TT_fresh_dc/INVx1.tcl
write_liberty -cells INVx1           ;# -> build/liberty/R_TT_fresh_dc/INVx1.lib
merge_liberty                        ;# -> build/lib/scathe_asap7_INVBUF_R_TT_fresh_dc.lib
puts [exec sta -no_init -no_splash << "read_liberty build/lib/scathe_asap7_INVBUF_R_TT_fresh_dc.lib\nreport_lib_cell INVx1_ASAP7_75t_R"]
```
Every quantity is written with its unit: `set_age -dvt 41mV`, `measure_delay INVx1 -from A -to Y
-slew 20ps -load 1.44fF`, `set_corner -voltage 0.66V`.

`make example` takes 3 min 1 s with an empty cache on 2 cores (`bin/scathe examples/default.tcl`,
`taskset -c 2,3`, `SCATHE_JOBS=2`, 2026-12-17, while the landing suite ran on two other cores; 856
ngspice decks, with min_pulse_width over both data levels). Progress goes to stderr (a line per batch of decks, a line per Qcrit bisection
step, from the first second); the answer goes to stdout (below) and to
build/reports/morning_DFFHQNx1_R_TT.md.
`make test` took 45.6 min on 2 cores from a clean clone with an empty cache and HOME (`make ci-log`,
reports/ci_2core.txt, 2026-12-17, commit bf135f7: two test files side by side, 290 passed, 2 skipped;
the entry checks of issue 16 added: ci_sample.test 2435 s, checks_entries.test 416 s; on 937272a
the suite took 35.2 min).
```
Scathe default example (ngspice-45)
Cells: the kit's asynchronous flop is DFFASRHQNx1 (there is no ASYNC_DFFHx1 netlist).
report_ageing DFFHQNx1: corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107
(card_compat 107: the kit's BSIM-CMG 107 model cards, run in BSIM-CMG 111 with their 107 fin widths restored)
Held: clock-to-output: no other input; setup: no other input; hold: no other input; min_pulse_width: worst over D at 0 and 1 during the pulse

Clock-to-output (CLK->QN, CLK slew 20 ps, load 1.44 fF) and setup of D (D and CLK slews 20 ps), in ps
                   CLK->QN rise          CLK->QN fall         setup rise         setup fall
age      dVth mV      ps   d ps     d%      ps  d ps     d%      ps  d ps   d%     ps  d ps d%
shipped        -   56.75      -      -   55.64     -      -   10.00     -    -   3.15     -  -
fresh        0.0   58.40      -      -   57.80     -      -    9.50     -    -   0.95     -  -
22mV DC     22.0   61.32  +2.92  +5.0%   59.96 +2.16  +3.7%    9.85 +0.35  +4%   1.55 +0.60  -
22mV AC     19.6   60.99  +2.59  +4.4%   59.71 +1.91  +3.3%    9.80 +0.30  +3%   1.50 +0.55  -
41mV DC     41.0   64.07  +5.67  +9.7%   62.11 +4.31  +7.5%   10.15 +0.65  +7%   2.20 +1.25  -
41mV AC     36.5   63.40  +5.00  +8.6%   61.58 +3.78  +6.5%   10.10 +0.60  +6%   2.05 +1.10  -
77mV DC     77.0   70.05 +11.65 +19.9%   67.04 +9.24 +16.0%   11.00 +1.50 +16%   3.80 +2.85  -
77mV AC     68.6   68.55 +10.15 +17.4%   65.77 +7.97 +13.8%   10.80 +1.30 +14%   3.40 +2.45  -

Hold of D (D and CLK slews 20 ps) and min_pulse_width of CLK (slew 20 ps), in ps
                   hold rise        hold fall          min_pulse_width high   min_pulse_width low
age      dVth mV      ps  d ps d%      ps  d ps   d%          ps  d ps   d%         ps  d ps   d%
shipped        -   -3.55     -  -   12.45     -    -       35.40     -    -      28.10     -    -
fresh        0.0   -4.15     -  -   12.75     -    -       36.75     -    -      28.25     -    -
22mV DC     22.0   -4.30 -0.15  -   12.15 -0.60  -5%       37.85 +1.10  +3%      30.00 +1.75  +6%
22mV AC     19.6   -4.25 -0.10  -   12.20 -0.55  -4%       37.70 +0.95  +3%      29.80 +1.55  +5%
41mV DC     41.0   -4.35 -0.20  -   11.55 -1.20  -9%       39.00 +2.25  +6%      31.60 +3.35 +12%
41mV AC     36.5   -4.35 -0.20  -   11.75 -1.00  -8%       38.75 +2.00  +5%      31.25 +3.00 +11%
77mV DC     77.0   -4.40 -0.25  -   10.35 -2.40 -19%       41.85 +5.10 +14%      35.20 +6.95 +25%
77mV AC     68.6   -4.35 -0.20  -   10.65 -2.10 -16%       41.15 +4.40 +12%      34.25 +6.00 +21%
  shipped: the kit's Liberty (asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib) at the same point, for scale; not a Scathe run;
  the worst (largest) of its groups for the arc, `when` and unconditional; none: no such table
  rise/fall: QN rising/falling for clock-to-output (Liberty cell_rise/cell_fall), D rising/falling for setup and hold;
  high/low: the clock pulse; dVth: the shift applied; DC/AC: stress ratio 1/0.5
  d ps, d%: change from fresh; -: no change to show (the fresh and shipped rows; a % of a value under 5 ps)
  setup, hold: least D-to-CLK (setup) or CLK-to-D (hold) time with QN pushed out <= 10% and settled;
  min_pulse_width: narrowest clock pulse with the same criterion; all three to 0.05 ps (search resolution),
  clock-to-output to 0.01 ps; a change in % to 1% where the resolution is coarser than 0.1%

Critical charge Qcrit of SS storing 1: smallest strike charge that flips it, bisected to 0.01 fC up to 80 fC
(double-exponential strike current, time constants tr 1 ps, tf 50 ps)
node  clock  age      Qcrit fC  change  SERR
SS    high   fresh    no upset       -     -
SS    high   22mV DC  no upset       -     -
SS    high   22mV AC  no upset       -     -
SS    high   41mV DC  no upset       -     -
SS    high   41mV AC  no upset       -     -
SS    high   77mV DC  no upset       -     -
SS    high   77mV AC  no upset       -     -
SS    low    fresh        2.10       -     -
SS    low    22mV DC      2.05     -2%  1.05
SS    low    22mV AC      2.05     -2%  1.05
SS    low    41mV DC      2.00     -5%  1.10
SS    low    41mV AC      2.01     -4%  1.09
SS    low    77mV DC      1.90     -9%  1.22
SS    low    77mV AC      1.92     -8%  1.19
  SS: slave latch storage node; clock: clock level during the strike (high: slave follows master; low: it holds)
  no upset: no flip up to 80 fC; change: against fresh at the same clock level, to 1% where one
  search step (0.01 fC) is over 0.1% of the fresh value; -: no change to show (fresh, or no upset)
  SERR: soft-error rate against fresh, exp((Qcrit_fresh - Qcrit_aged)/Qs); Qs = 1 fC, the charge scale
  of SER ~ exp(-Qcrit/Qs) that the references' formula implies (no measured 7 nm value is published)
Written: build/reports/morning_DFFHQNx1_R_TT.md
```

**The morning answer for every sequential cell** (`make morning`, examples/morning_all.tcl;
`MORNING_CELLS`, `MORNING_AGES` (default 41mV), `MORNING_STRESS` (default dc) choose): each
cell's answer as above, one file each in build/reports/. Each arc is measured with its own held
levels, stated in the answer's `Held:` line: an ICG's CLK->GCLK with ENA=1, SE=0 and the setup and
hold of ENA with SE=0 (it has no min_pulse_width arc); the scan flop's D with SE=0 (worst over
SI); the asynchronous flop's D with RESETN=SETN=1; min_pulse_width is the worst over the other
inputs' levels during the pulse. At 41 mV DC, fresh -> aged (change) in ps, Qcrit of one storage
node held high (`make morning`, 2026-12-17, empty cache, `taskset -c 0,1,6,7`, `SCATHE_JOBS=4`:
6 min 5 s, 1374 ngspice decks; the min_pulse_width column from `make morning` after issue 16,
2026-12-17, 8 cores, partly cached, 2 min 50 s; the other columns did not change):

| cell (data pin; held) | clock-to-output rise / fall | setup rise / fall | hold rise / fall | min_pulse_width high / low | Qcrit (node, clock) |
|---|---|---|---|---|---|
| DFFHQNx1 (D) | 58.40 → 64.07 (+5.67) / 57.80 → 62.11 (+4.31) | 9.50 → 10.15 (+0.65) / 0.95 → 2.20 (+1.25) | -4.15 → -4.35 (-0.20) / 12.75 → 11.55 (-1.20) | 36.75 → 39.00 (+2.25) / 28.25 → 31.60 (+3.35) | 2.10 → 2.00 fC (-5%), SS low |
| DFFLQx4 (D) | 79.64 → 87.59 (+7.95) / 72.37 → 79.11 (+6.74) | -5.80 → -7.50 (-1.70) / 9.25 → 11.30 (+2.05) | 13.40 → 15.90 (+2.50) / -4.25 → -5.40 (-1.15) | 25.25 → 26.10 (+0.85) / 47.00 → 52.70 (+5.70) | 2.14 → 2.02 fC (-5%), SS high |
| DHLx2 (D) | 45.21 → 48.40 (+3.19) / 44.08 → 47.40 (+3.32) | 0.90 → -0.90 (-1.80) / 19.85 → 22.55 (+2.70) | 3.35 → 5.05 (+1.70) / -11.45 → -12.90 (-1.45) | 30.85 → 32.65 (+1.80) | 1.88 → 1.79 fC (-5%), MH low |
| DLLx1 (D) | 38.53 → 42.69 (+4.16) / 52.21 → 57.34 (+5.13) | 11.20 → 11.70 (+0.50) / 3.75 → 6.20 (+2.45) | -7.75 → -8.30 (-0.55) / 1.60 → -0.30 (-1.90) | 25.90 → 29.40 (+3.50) | 1.58 → 1.49 fC (-6%), MH high |
| ICGx2 (ENA) | 19.60 → 20.83 (+1.23) / 19.94 → 21.80 (+1.86) | 44.40 → 49.45 (+5.05) / 35.10 → 38.45 (+3.35) | -20.70 → -22.25 (-1.55) / -22.45 → -24.90 (-2.45) | no arc | 1.82 → 1.74 fC (-4%), MH high |
| SDFHx1 (D) | 60.02 → 65.89 (+5.87) / 59.74 → 64.31 (+4.57) | 20.65 → 21.35 (+0.70) / 15.55 → 18.80 (+3.25) | -12.35 → -12.25 (+0.10) / 4.25 → 2.65 (-1.60) | 37.75 → 40.20 (+2.45) / 34.15 → 38.00 (+3.85) | 2.08 → 1.98 fC (-5%), SS low |
| DFFASRHQNx1 (D) | 64.04 → 70.32 (+6.28) / 65.82 → 70.99 (+5.17) | 14.65 → 16.10 (+1.45) / 2.60 → 3.90 (+1.30) | -6.85 → -6.90 (-0.05) / 14.00 → 12.90 (-1.10) | 42.20 → 44.85 (+2.65) / 30.20 → 33.80 (+3.60) | 2.29 → 2.20 fC (-4%), SS low |

Scathe is a Tcl command set (`define_cell`, `define_arc`, `set_corner`, `set_age`, `set_pulse`,
`char_timing`, `char_qcrit`, `write_liberty`, `calc_path`, `report_ageing`, `verify_fit`,
`fitted_value`, `fit_tables`, `fit_qcrit`, ...) run by `bin/scathe SCRIPT.tcl [args]`;
`bin/scathe` alone opens a shell where `help` lists the commands and `help CMD` explains one (a
mistyped command is answered with the nearest ones); `bin/scathe --help` (or `-h`) prints the usage,
and any other option is a usage error (exit 2). `load_cells CELL ...` loads the definitions of
the named cells from cells/*.tcl (globs such as `DFF*` work), `load_cells` alone all twelve.
It writes SPICE decks from templates, runs `ngspice -b -n` in a bounded pool of processes (one per
core, `set_jobs N` or `$SCATHE_JOBS` to change, a whole number from 1 to 1024: any other value is
error 1101 or 1104 naming it; no user or system init file and a clean environment,
so a `~/.spiceinit` cannot move a result), caches results by deck hash, and writes Liberty that
OpenSTA and Yosys read.

## Mapping with Yosys ABC
Each table names a template of its own grid (the full 7x7 grid keeps
the shipped names; a 3x3 sample or custom grid gets e.g. `delay_template_3x3_1ea59384`, defined in
the header), so `abc -liberty` reads Scathe's libraries. ABC maps only when the first library it is
given holds three cell classes (functions) itself, the others being merged into it, and the whole
holds an inverter and a buffer. The five combinational cells of cells/comb.tcl give INVBUF two classes
(INVx1/INVx2, BUFx2) and SIMPLE two (NAND2x1, NOR2x1), so add a third SIMPLE function (the test
defines AND2x2 with `define_cell`, tests/liberty_abc.test) and give SIMPLE first, the flops to
`dfflibmap`:
`yosys -p "read_verilog tests/cases/counter_en.v; synth -top counter_en -noabc; dfflibmap -liberty build/lib/scathe_asap7_SEQ_R_TT_fresh_dc.lib; abc -liberty build/lib/scathe_asap7_SIMPLE_R_TT_fresh_dc.lib -liberty build/lib/scathe_asap7_INVBUF_R_TT_fresh_dc.lib; stat"`.
Tried on 2026-12-17 (Yosys 0.69, 3x3 sample grid, fresh `TMPDIR` each run, as Yosys caches ABC's
merged library there by file path and date): that command maps counter_en to 8 DFFHQNx1, 11
INVx1, 8 NAND2x1, 12 NOR2x1, 5 AND2x2; with INVBUF first ABC crashes ("ABC failed with status B"),
as it does for one library without BUFx2 (INVx1, INVx2, NAND2x1, NOR2x1) or without an inverter
(BUFx2, NAND2x1, NOR2x1); INVBUF or SIMPLE of those five alone, or both in either order, stop with
"Library with only 2 cell classes cannot be used"; one library of INVx1, BUFx2 and NAND2x1 maps.

## What it reads from the machine
Everything is read through environment variables; nothing of the kit is copied into this repository.
Generated copies (prepared netlists, translated model cards, decks, logs, cached results) go to
`$SCATHE_CACHE` (default `build/cache/`, ignored by git).

| what | file | from |
|---|---|---|
| extracted cell netlists (default view) | `asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp` | `$PDK_ROOT` |
| schematic cell netlists (`set_corner -view schematic`) | `asap7/netlist/asap7sc7p5t_28_{R,L,SL}.cdl` | `$PDK_ROOT` |
| BSIM-CMG model cards for TT, FF, SS (read through the card translation below) | `asap7/models/ngspice/7nm_{TT,FF,SS}.pm` | `$PDK_ROOT` |
| BSIM-CMG OSDI library (loaded by `pre_osdi` in every deck) | `asap7/models/osdi/bsimcmg.osdi` | `$PDK_ROOT` |
| Liberty header (units, thresholds, derate, PVT, index grids, `normalized_driver_waveform`) and reference tables | `platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_{RVT,LVT,SLVT}_{TT,FF,SS}_nldm_220123.lib`, `..._INVBUF_..._220122.lib.gz`, `..._SIMPLE_..._211120.lib.gz` | `$FLOW_HOME` |
| cell areas | `platforms/asap7/lef/asap7sc7p5t_28_{R,L,SL}_1x_*.lef` | `$FLOW_HOME` |

The shipped Liberty is read only for its header and as the reference our error is measured
against; every number Scathe writes comes from its own ngspice runs.

**Cells.** Sequential: DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx2, SDFHx1 and DFFASRHQNx1.
The kit has no `ASYNC_DFFHx1` netlist: its asynchronous (set/reset) flop is `DFFASRHQNx1`, which
Scathe uses wherever an asynchronous flop is asked for. Combinational: INVx1, INVx2, BUFx2,
NAND2x1, NOR2x1. R flavour by default; L and SL by `set_corner -flavour`.

## How a number is made
`command -> deck (templates/*.sp) -> ngspice -b -n -> .measure parsing -> table -> Liberty`.
Read one template and its measurement procedure to see where a number comes from, e.g.
`templates/comb_delay.sp` with `lib/scathe/comb.tcl`. See `docs/ARCHITECTURE.md` for the files.

Kit preparation (in the generated copy, never in the kit): `M` instances renamed `N` (OSDI),
`W=` dropped (BSIM-CMG has none), parasitic resistors below 1 milliohm clamped to 10 milliohm (the
kit's 1e-5 ohm resistors can make the operating point fail with NaN; a test shows the clamp changes
no delay by more than 0.1% against ideal shorts), port order read from the subcircuit line.

**Model cards (card translation, the default).** The kit's cards are BSIM-CMG `version = 107`; the
only model here is BSIM-CMG 111.0.0, whose QM threshold term and core charge take the fin width as
`2*Ach/Weff_UFCM` (5.90 nm at TT) where 107 took `TFIN` (6.5 nm). Every deck therefore includes a
generated copy of the card in which each model has `GEOMOD = 4` with `W_UFCM`, `ACH_UFCM` and
`CINS_UFCM` derived from its own `TFIN`, `HFIN`, `EOT` and `EPSROX` so that `2*Ach/Weff = TFIN`
(nothing fitted; derivation with line references in docs/CARD_TRANSLATION.md). It is the corner
option `set_corner -card_compat 107` (default) or `none` (the card as shipped; tables then go to
sets ending `_rawcard`), stated in every deck title, cache key, table meta and Liberty header.
Proven at device level against the ASAP7 paper (Clark et al. 2016, Tables 3-4; `make
device-report`, reports/devices_R_TT.md, tests/core_card.test): nmos_rvt Vtsat 168.6 / Vtlin
187.3 mV (paper 0.17 / 0.19 V; as shipped 184.0 / 200.6 mV), pmos_rvt 160.1 / 186.8 mV (0.16 /
0.19 V), Idsat 36.98 and 32.17 uA per fin, 2.3% and 2.2% below the paper (as shipped 5.2% and
3.1%): the rest of Idsat is two 111 core changes (the `q0` coefficient of 110 and the unified
core charge), no width term, so no derived card value can restore it.

Corners: TT 0.7 V 25 C, FF 0.77 V 0 C, SS 0.63 V 100 C, read from the shipped Liberty headers.
A temperature outside -40..125 C is accepted and flagged `extrapolated` everywhere it appears.
A run under any condition other than the corner's nominal writes a set of its own, named by that
condition: supply `R_TT_fresh_dc_0p63V`, temperature `R_TT_fresh_dc_150C` or `_m60C`, view
`_schematic`, card `_rawcard` (also the fit folders, `R_TT_150C_fit`, and the Qcrit reports,
`qcrit_R_TT_150C`), so no run overwrites another's tables. Every table file states its conditions;
its Liberty states the real supply and temperature in `nom_voltage`, `nom_temperature` and the
operating condition (`PVT_0P7V_150C`), with `extrapolated` in the library comment outside
-40..125 C. calc_path reads the set of the current conditions only and refuses a table made under
others (error 2211, naming each difference); a fit is refused under another temperature, view,
card, flavour or corner (error 1715). calc_path also lists every lookup outside a table's index
range (an input slew of 8.28 ps against a lowest index of 10 ps) as extrapolated in its result
and report (tests/core_conditions.test: 150 C and -60 C end to end).

## Independent checks
Every Liberty entry type Scathe writes (each table under each timing_type, min_pulse_width high
and low, the three capacitances) is checked in the landing suite against decks written by hand in
`tests/cases/` (their own stimulus, timeline, `.measure` lines and verdicts; only the kit and the
ngspice pool are shared) at a point where a factor of 2, a rise/fall swap, a swapped timing sense
or clock edge and the best condition written for the worst each fall outside the tolerance; each
of those four mutations of the written Liberty is caught on value (tests/ci_sample.test
ci-entries-*, tests/checks_entries.test). The list, the points, the tolerances, how far each
mutation lands, and the checks of every reported figure (Qcrit, SERR, SET pulse width, calc_path
arrival and slack, fitted values) are in docs/CHECKS.md.

## Ageing (NBTI)
`set_age -dvt 41mV -stress dc` (or `-dnit 1e12/cm2`, mapped by the 14 nm p-FinFET table of Sill Torres
et al., "Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation": 5e11 -> 22 mV,
1e12 -> 41 mV, 2e12 -> 77 mV). The shift goes on p-devices
only through BSIM-CMG's instance parameter `DELVTRAND` (negative raises |Vth|). AC stress applies
the reaction-diffusion law dVth_AC = dVth_DC x alpha^(1/6) with stress ratio alpha = 0.5
(Bhardwaj et al., CICC 2006), i.e. 0.891 x the DC shift; every output states this.

## Fitted tables at any age and supply
`fit_tables -cells {DFFHQNx1 DHLx2 ICGx2} -points sample` runs `char_timing` at every training
point (shift 0/22/41/77 mV DC x VDD 0.9/1.0/1.1 x nominal; constraints bisected to 0.02 ps) and
fits every table value and pin capacitance over shift and supply (quadratic response surface,
ln for positive quantities; lib/scathe/fit.tcl), stored as
`build/liberty/<flavour>_<corner>_fit/<CELL>.tables.fit` (with `_150C` etc. before `_fit` at a
non-nominal temperature, view or card). Then, with no ngspice run:
```tcl
set_age -dvt 30mV
set_corner -voltage 0.66V
write_liberty -fitted      ;# build/lib/scathe_asap7_SEQ_R_TT_dvt30mV_dc_0p66V_fitted.lib
```
Every output says `fitted` and names the training grid; outside the training box it refuses
unless `-extrapolate` (then `extrapolated` with the distance). `verify_fit -tables` (`make
fit-report`) compares the tables with direct `char_timing` runs at held-out points
(`reports/fit_R_TT.md`, 2026-12-16, made with the card as shipped and not regenerated since the card translation; DFFHQNx1/DHLx2/ICGx2 on the 3x3 sample grid at the four
held-out points: clk-to-Q delay worst 0.50%, setup worst 4.82% relative and 0.45 ps where the
value is under 5 ps, hold 3.42%, Qcrit of every entry 0.46%). The one setup point past the
report's 0.25 ps mark (the accuracy reports' bound where a value is under 5 ps is 2 ps) is DFFHQNx1 fall_constraint at
320/320 ps slews, whose value moves 43 ps across the training box, crosses zero between 0 and
41 mV, and is not monotonic in VDD (41 mV: 8.45, 7.73, 8.37 ps at 0.63, 0.70, 0.77 V; the 0.70 V
boundary checked by a direct sweep of the deck in 0.25 ps steps: one clean pass/fail edge at
7.75 ps). A cubic term in the shift does not help (0.36-0.62 ps), so the fit form stays.
A `char_timing` run at a supply other than the nominal writes to `..._<stress>_0p63V/`, as every
other non-nominal condition writes its own set (above).

Qcrit of every storage-node entry (node, stored value, clock phase) is fitted the same way:
`fit_qcrit -cells {DFFHQNx1} [-nodes ..] [-states ..] [-phases ..]` runs char_qcrit's searches at
the 12 training points and writes `build/liberty/<flavour>_<corner>_fit/<CELL>.qcrit.fit`, one ln
fit per entry (an entry with no upset up to the ceiling at every point is recorded as such; one
that upsets at some training points only is an error naming it). Then `write_qcrit -fitted`
writes `build/qcrit/qcrit_R_TT_dvt30mV_dc_0p66V_fitted.{csv,md}` (write_qcrit's shape: fresh and
the current age at the current supply, change and SERR) with no ngspice run, under the same
fitted / extrapolated rules. `verify_fit -qcrit` adds direct searches of every fitted entry at the
held-out points to the fit report (2026-12-16, DFFHQNx1/DHLx2/ICGx2, 2 cores, cold: 20 entries
fitted, 12 with no upset up to 80 fC, worst 0.46%, median 0.10-0.15% per cell; 1812 s of 2492 s);
`tests/fit_qcrit.test` holds DFFHQNx1 SS (both stored values, clock low) to 5% (measured worst
0.34%) and catches a fit trained on the n-devices (10.1%).

## Cache and runs
Key: SHA-256 of the filled deck with the path of every file it includes (model card, prepared
netlist, OSDI library) replaced by that file's content hash, so a cache folder copied, moved or
shared between clones (or a kit under another `$PDK_ROOT`) finds its entries (2026-12-17: INVx1 and
NAND2x1 on the 3x3 sample grid, 42 decks, reran all 42 from a copied cache before, none now), of
the ngspice version and of how ngspice is invoked (`-b -n`, the environment it gets
and Scathe's own empty spinit, `templates/ngspice/spinit`). Every run is `env -i ... ngspice -b -n`
with a fixed environment (PATH, HOME, SPICE_SCRIPTS, OMP_NUM_THREADS=1, LC_ALL=C), so neither a
`~/.spiceinit`, a `.spiceinit` in the working folder, the system spinit nor a `SPICE_*`/`NGSPICE_*`
variable of the user reaches it (tests/core_runner.test plants each one). Each pool worker runs in
its own folder (`<cache>/run/<host>-<pid>/w<slot>`); decks and logs stay in `<cache>/decks/` to
rerun by hand. Two Scathe processes on one cache never run the same deck at once: a per-key lock
file makes the second wait for the first's entry (a bounded number of polls, then error 1102), and
a lock left by a killed process is taken over. Entries carry their own checksum and are written
atomically, so a killed run leaves no corrupt entry and a rerun resumes; a corrupt entry is
detected and rerun. A failed run raises an error naming the deck and quoting ngspice; it is never
cached. A read-only cache serves every result it holds; a miss there stops with error 904 naming
the file (set `SCATHE_CACHE` to a writable folder); a cache path too long for Linux is error 903.
A table file written over an earlier one of the same set (`char_timing`, `write_liberty -fitted`,
the fit's training runs) is said on the log: `unchanged` when only its run record (date, wall time,
deck counts) differs, else both content hashes.

## Layout
`bin/scathe` entry point, `lib/scathe/` package (one concern per file), `templates/` deck
templates, `cells/` cell definitions, `examples/`, `tests/` (tcltest; `tests/cases/` inputs we
write, `tests/fixtures/` inputs from elsewhere), `scripts/` tools run by make, `reports/` short
accuracy reports written by make targets, `mk/` make fragments.

`make bench` prints decks per second for 64 INVx1 decks, the pool overhead ratio and the time of a
fully cached rerun.

## Targets that write reports (regenerated, never edited by hand)
| target | writes | what it proves |
|---|---|---|
| `make tables` | `build/tables/<set>/` (not committed) | char_timing of `TABLE_CELLS` (default all twelve) at `TABLE_AGES` (`0`, `22mV` ...) and `TABLE_STRESS` on `TABLE_POINTS` (full or sample) at `FLAVOUR`/`CORNER`: what `make accuracy` reads |
| `make accuracy` | `reports/accuracy_R_TT.md` (+ PNG) | our fresh tables against the shipped NLDM, per arc type, every table point (`ACC_BEFORE=old.md` adds that report's medians beside the new ones); the aged morning answer |
| `make device-report` | `reports/devices_R_TT.md` | per-fin Idsat, Vtsat, Vtlin of the RVT cards, translated and as shipped, against the ASAP7 paper's Tables 3-4 |
| `make bench-qcrit` | `reports/qcrit_R_TT.{md,csv}` | Qcrit of every storage node, state and phase of the seven sequential cells, fresh and 22/41/77 mV AC/DC, each confirmed by direct runs |
| `make fit-report` | `reports/fit_R_TT.md` | fits over shift and VDD against direct runs at held-out points: clk-to-Q, setup, Qcrit at one point, whole fitted tables (`FIT_POINTS=sample`, default) point by point, and Qcrit of every storage-node entry (`FIT_QCRIT=yes`, default) |
| `make path-report` | `reports/paths.md` | calc_path against whole-path ngspice runs and OpenSTA, fresh and aged |
| `make sample-lib` | `samples/scathe_asap7_SEQ_R_TT_{fresh,dvt41mV}_dc_DFFHQNx1.lib` | a small committed Liberty sample: DFFHQNx1 full 7x7 tables fresh and at 41 mV DC, from runs made by the target, read back by OpenSTA and Yosys with no warning (and mapped by `dfflibmap`) |
| `make ci-log` | `reports/ci_2core.txt` | the landing check from a clean clone on 2 cores (`taskset -c 0,1`, cold cache): stage times and the summary line |
| `make bench-timing` | (prints) | full fresh DFFHQNx1 characterisation: wall time, decks and ngspice seconds per concern, decks per constraint point, pool use, the deck times replayed on 8 processes. 2026-12-16, cold cache. Before the one-lockstep-per-cell batches and the interpolating search: 2040 decks, 9.5 decks per constraint point, 1151 s on 2 processes, 528 s on 8. After: 1452 decks, 6.5 decks per constraint point, 668 s on 2 processes; on 8 processes (machine otherwise idle) 183.5 s and 202.1 s in two runs (0.92 and 1.01 ngspice s per deck, pool 91% busy). The 180 s aim for a full fresh DFFHQNx1 on 8 processes is missed by 2-12% |

## Known gaps (measured)
- Conditions (docs/CHECKS.md, "Conditions"): min_pulse_width, preset and clear take the worst
  over the other inputs' levels, as setup, hold, recovery, removal and pin capacitance did
  (issue 16; DFFHQNx1's low pulse at 10 ps was written 20.25 ps from D rising alone, it is 25.87
  ps with D falling, and a hand-written D-falling deck fails at 24.87 ps and passes at 26.87 ps,
  tests/checks_entries.test). Clock-to-output and combinational arcs are still measured under one
  level set of their `-side` pins (SDFHx1 SE 0 SI 0, ICGx2 ENA 1 SE 0); the other levels measured
  2026-12-17 differ by at most 0.08 ps (0.16%). The FF and SS accuracy reports below predate this:
  their min_pulse_width of DFFHQNx1 came from D rising alone and their reference was the first of
  the kit's `when` groups.
- Independent checks (docs/CHECKS.md): one listed miss. SDFHx1 SE hold_rising rise_constraint at
  5/5 ps is -8.50 ps under its worst condition and -8.75 ps under the other, inside the check's
  1 ps tolerance, so writing the best condition there is not caught (its fall_constraint is). The
  morning answer's point (20 ps, 1.44 fF) has no hand-written check of its own: its figures come
  from the procedures the entry checks test at the sample's points.
- Schematic view (`set_corner -view schematic`: the kit's .cdl netlists, no parasitics) against the
  shipped tables misses the specification's 25% median for plain netlists
  (tests/timing_schematic.test, in `make test-gaps`, not in the landing suite, which proves its
  gate on synthetic errors in tests/liberty_verdict.test; 2026-12-17, 2 cores, cold: INVx2 and
  DFFHQNx1 on the 3x3 sample, 170 s): the delay and transition medians meet it (cell_fall
  16.96%, cell_rise 13.97%, fall_transition 4.68%, rise_transition 5.69%, min_pulse_width 0.70%);
  setup (51.62%) and hold (70.20%; 4.37 ps where the shipped value is under 5 ps) do not. DFFHQNx1
  alone: clk-to-Q 38.4% (rise) and 38.1% (fall) below the shipped tables and pin capacitance 48.8%
  low (INVx2: 45.0%), as netlists without parasitic capacitance would be. INVx1 does not run on
  the schematic view with the translated card: every deck stops with 'Timestep too small' after
  an operating point that puts the pmos's internal drain node at -52 kV (with `.option noopiter`,
  a nodeset on the output or the card as shipped it is 0.7 V).
- Device model: the kit's cards are BSIM-CMG 107 and run in the 111.0.0 model. With the card
  translation (above; docs/CARD_TRANSLATION.md) the thresholds match the ASAP7 paper within
  3.2 mV, but per-fin Idsat stays 2.3% (n) and 2.2% (p) below it: two 111 core changes (the `q0`
  coefficient of 110 and the unified core charge with `ALPHA_UFCM`), measured by a diagnostic
  rebuild of the kit's 111 source with the 107 forms put back (37.850 / 32.877 uA against the
  published 37.85 / 32.88). Neither is a width or geometry term, so no derived card value can
  restore them; Scathe uses the kit's own OSDI library as it is.
- Accuracy against the shipped Liberate tables (reports/accuracy_R_TT.md, `make tables` and `make
  accuracy`, 2026-12-17, 12 cells, full 7x7, every point; an arc of ours against the largest of the
  kit's groups for that arc, issue 16): every arc type's median meets the accuracy bounds (median
  |error| at most 5% for delay and transition arcs and 10% for constraint arcs, 2 ps where the
  shipped constraint is under 5 ps; the specification asks 10% for extracted netlists): cell_fall
  3.00% (3.07% before issue 16's conditions and pairing), cell_rise 2.80% (2.86%), fall_transition
  1.81%, rise_transition 1.81%, setup 4.75% (1.63 ps where the reference is under 5 ps), hold
  8.68% (1.33 ps), recovery 7.21%, removal 3.24% (0.08 ps), min_pulse_width 0.70% (its worst point
  -10.12%, DFFASRHQNx1 SETN low pulse, was -28.51%), capacitance 1.24%; the worst cell_rise point
  is +4.60% (was -20.48% on DFFASRHQNx1's preset, measured with the clock low only). What is left over 10% is per cell and per
  table: SDFHx1 hold 12.5% and DFFHQNx1 setup 10.3% (per-cell medians); DFFHQNx1's 3x3 setup
  fall_constraint and hold rise_constraint tables (tests/timing_dffhqn.test, `make test-gaps`:
  median normalised errors 1.10 and 1.41 where 1 is 10% or 2 ps). INVx1 at 5 ps and 46.08 fF,
  where the on-current alone sets the edge: fall_transition 313.38 ps against the shipped 307.85
  ps (+1.8%; +4.0% as shipped), rise_transition 409.93 against 402.70 ps (+1.8%).
- FF and SS (reports/accuracy_R_{FF,SS}.md, 2026-12-17; BUFx2, INVx1, INVx2, NAND2x1, NOR2x1 and
  DFFHQNx1, all full 7x7; before, DFFHQNx1 was on the 3x3 sample): every median meets the same
  bounds. FF: cell_fall 2.43% (4.75% before), setup 9.33% (14.56%), hold 9.32% (13.22%), so the
  constraint margins are thin (0.7 points); SS: cell_fall 3.68% (8.61%), fall_transition 3.05%
  (5.84%), setup 7.91% (14.55%), hold 4.49% (13.04%).
- ICG hold checks judge the latch state node as well as GCLK (lib/scathe/constraint.tcl,
  tests/cases/icg_state_sweep.tcl): judged at GCLK alone, ICGx2 hold was 14-43 ps more optimistic
  than the shipped table (a disturbed latch node that recovered through its feedback passed).
  With the state criterion ENA hold rise at 5/5 ps is -13.18 ps against the shipped -9.92 ps
  (-13.36 ps with the card as shipped: not the card).
- Ageing does not lengthen every setup point: DFFHQNx1 rise_constraint at a slow rising data
  edge (data slew 320 ps) is 1.4-3.9 ps smaller at 22-77 mV (direct searches to 0.02 ps,
  `tests/cases/aged_setup_slowslew.tcl`, 2026-12-17): the weaker p-devices lower the D-input trip
  point (341.4 -> 323.0 mV at 41 mV DC, `tests/cases/trip_dffhqn.tcl`), so a slow rising D is
  seen earlier. Clk-to-Q grows at every point. The morning
  answer in `reports/accuracy_R_TT.md` lists, per age, how many setup points do not grow and where.
