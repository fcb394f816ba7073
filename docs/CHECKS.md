# Independent checks

Every Liberty entry type Scathe writes and every figure a report gives, with the check that
compares it against a simulation made by other means, the point, the tolerance and how far the
four planted mutations land from it. Where a check or a mutation is missing, this page says so and
why.

## What "other means" is here

The entry checks (`tests/cases/entry_checks.tcl`) measure with decks written by hand in
`tests/cases/`: `indep_delay.tcl` (delays, transitions, pin capacitance) and `indep_check.tcl`
(setup, hold, recovery, removal and pulse-width verdicts). They use none of Scathe's templates,
stimulus, timeline, `.measure` lines, search or judging code. What both routes share is the kit
side and the pool: the prepared netlist of the view, the model card, the OSDI library, the
temperature, supply and ageing parameters, the header's thresholds and driver waveform (read and
interpolated by `indep_common.tcl`'s own code), and `scathe::run::batch` to run ngspice (a deck's
cache key is its text, so no hand-written deck shares an entry with a deck of Scathe's).

A check reads what the written Liberty claims at one timing group of one cell: its `timing_type`,
`timing_sense` and every table it holds, at one grid point (a point of the table's own index,
never interpolated). Then:
- a delay or transition is within the tolerance of the hand-written deck's value (the largest
  over the row's level sets where Scathe takes the worst over conditions: preset and clear);
- a constraint or pulse width `v` passes under every condition at `v + tol` and fails under some
  condition at `v - tol`: the boundary lies within `tol` of `v` and `v` is the worst condition's;
- a capacitance is within the tolerance of the largest charge the pin draws over the row's slews
  and level sets, measured through a 1 Ohm series resistor's drop (Scathe integrates the source's
  current).
A check that cannot run (a missing group, table or point, a failed deck or measure) is an error,
which the mutation run counts as not caught.

## The four mutations

`entries::mutate` edits a copy of the written Liberty text at the row's group; `entries::mutation_run`
applies each to each entry of each row and runs the same check on the copy:
- `scale2`: the entry's table (or capacitance) times 2;
- `swap_rf`: the entry and its rise/fall partner exchange names (cell_rise/cell_fall,
  rise/fall_transition, rise/fall_constraint, rise/fall_capacitance with their ranges);
- `sense`: `timing_sense` positive_unate and negative_unate exchanged; an arc with no such sense
  (non_unate clock arcs, checks) has its related clock edge swapped in `timing_type`
  (rising_edge/falling_edge, setup_rising/setup_falling, ...);
- `best`: the entry at the row's point set to the least condition's value, taken from Scathe's own
  runs of each condition (`mpw::solve_each`, `seqdelay::async_each`: the characterisation's decks,
  from the cache), or for a capacitance the least of what the pin group holds (the range's low end
  for rise/fall_capacitance, the smaller of rise and fall for capacitance).
The run prints one line per entry and mutation: caught (with the claim that failed, its written and
independent value), missed, error, or not applicable with the reason. Not applicable:
- `sense` on min_pulse_width and on capacitances: neither has a timing sense or a related clock
  edge;
- `best` where Scathe's value is one measurement with no condition to choose from (see
  "Conditions" below: clock-to-output, combinational and the checks of these cells at these
  points take one level set each).

## Entry types

Rows: `entries::rows sample` (checked in `tests/ci_sample.test`, ci-entries-1 and
ci-entries-mut-1, on the landing sample's fresh SEQ library, grid indices 0 3 6) and
`entries::rows extra` (`tests/checks_entries.test`: the entry types the sample's cells lack, on a
1x1 characterisation at 5 ps and 46.08 fF). Tolerance: the larger of the two figures.

| entry type | timing_type | where | point (ps, fF) | conditions | tolerance |
|---|---|---|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | rising_edge | DFFHQNx1 QN <- CLK | slew 5, load 46.08 | D toggled by the deck | 0.3 ps, 1% |
| the same four | falling_edge | DLLx1 Q <- CLK | 5, 46.08 | D toggled | 0.3 ps, 1% |
| the same four | combinational | DHLx2 Q <- D | 5, 46.08 | CLK 1 | 0.3 ps, 1% |
| cell_rise, rise_transition | preset | DFFASRHQNx1 QN <- RESETN | 5, 46.08 | CLK 0/1 x D 0/1 (worst) | 0.3 ps, 1% |
| cell_fall, fall_transition | clear | DFFASRHQNx1 QN <- SETN | 5, 46.08 | CLK 0/1 x D 0/1 (worst) | 0.3 ps, 1% |
| rise_constraint, fall_constraint | setup_rising | DFFHQNx1 D <- CLK | D 40, CLK 5 | - | 1 ps, 3% |
| rise_constraint, fall_constraint | hold_rising | DFFHQNx1 D <- CLK | D 40, CLK 5 | - | 1 ps, 3% |
| rise_constraint, fall_constraint | setup_falling | DHLx2 D <- CLK | D 40, CLK 5 | - | 1 ps, 3% |
| rise_constraint, fall_constraint | hold_falling | DHLx2 D <- CLK | D 40, CLK 5 | - | 1 ps, 3% |
| rise_constraint, fall_constraint | setup_rising (clock-gating setup) | ICGx2 ENA <- CLK | ENA 40, CLK 5 | SE 0 | 1 ps, 3% |
| rise_constraint, fall_constraint | hold_rising (clock-gating hold) | ICGx2 ENA <- CLK | ENA 40, CLK 5 | SE 0 | 1 ps, 3% |
| rise_constraint | recovery_rising | DFFASRHQNx1 RESETN <- CLK | RESETN 5, CLK 5 | SETN 1, D 1 | 1 ps, 3% |
| rise_constraint | removal_rising | DFFASRHQNx1 RESETN <- CLK | RESETN 5, CLK 5 | SETN 1, D 1 | 1 ps, 3% |
| rise_constraint (high), fall_constraint (low) | min_pulse_width | DFFHQNx1 CLK | slew 5 | D 0, D 1 (worst) | 1 ps, 3% |
| capacitance, rise_capacitance, fall_capacitance | (pin) | DFFHQNx1 D | slews 5, 40, 320 | CLK 0, CLK 1 (largest) | 0.5% |

Why these tolerances: the hand-written decks agree with Scathe's procedures to 0.09% or 0.08 ps
on delays, 1.1% or 0.12 ps on transitions (Scathe's transition decks step at 1 ps, a 0.25 ps step
gives 1-2% smaller fast transitions), 0.4% (0.18 ps) on the clear arc whose state is set another
way, and 0.03% on pin capacitance (`tests/cases/indep_delay_compare.tcl`, 2026-12-17). Constraint
and pulse-width searches stop at a 0.25 ps bracket, so 1 ps is four of its steps.
MEASURED_DISTANCES

## Conditions: what each arc family takes the worst over

Issue 16 asked that every family take as many conditions as its header promises. Audited
2026-12-17:

| family | Scathe measures | status |
|---|---|---|
| min_pulse_width of a clock pin | every level of the other inputs under which the pulse changes the output (D; SE, SI and D of SDFHx1), each reached from the opposite state; the largest (mpw::conditions) | fixed in issue 16 (it took D rising only: DFFHQNx1 low pulse at 10 ps 20.25 ps, with D falling 25.87 ps) |
| min_pulse_width of RESETN / SETN | the clock's two levels during the pulse; the largest | fixed in issue 16 (DFFASRHQNx1 SETN low pulse at 10 ps: 28.85 ps with the clock low, 35.46 ps with it high) |
| preset, clear | the clock's and the data's levels during the async edge (four); the largest per table (seqdelay::async_conditions) | fixed in issue 16 (DFFASRHQNx1 RESETN->QN cell_rise at 10 ps / 0.72 fF: 50.6 ps with the clock low, 64.4 ps with it high) |
| setup, hold, recovery, removal | every level of the inputs that are neither clock, constrained pin nor `-side` pin under which the pin changes the output; the largest (constraint::conditions) | as promised |
| clock-to-output (rising_edge, falling_edge) | the arc's `-side` levels (SDFHx1 SE 0 SI 0; DFFASRHQNx1 RESETN 1 SETN 1) | one level set, as seq_delay.tcl's header says; the other levels of SDFHx1 measured at 10 ps / 0.72 fF and 40 ps / 5.76 fF differ by at most 0.08 ps (0.16%): not taken |
| combinational | the arc's `-side` levels (ICGx2 CLK->GCLK ENA 1 SE 0) | one level set; ICGx2 with ENA 1 SE 1 and ENA 0 SE 1 gives the same values to 0.001 ps at 10 ps / 0.72 fF: not taken |
| pin capacitance | every level of the other inputs and every slew; the largest | as promised |

## Reported figures

| figure | report | check by other means | test |
|---|---|---|---|
| Qcrit | `reports/qcrit_*.{csv,md}`, `char_qcrit`, the morning answer | direct strike runs at Qcrit - 2 and + 2 resolution steps must not flip and flip (a fixed-charge run instead of the search) | qcrit.test qcrit-check-1 (and qcrit-fault-pc-1 for a unit mutation) |
| SERR | the same | recomputed from the two Qcrit figures by the stated formula | qcrit.test qcrit-serr-1 (a formula check, not a simulation) |
| SET pulse width at each stage, masked/latched | `calc_path` | a transistor-level ngspice run of the whole path | path_spice.test path-set-1, path-set-2 |
| calc_path arrival and slack | `calc_path`, `reports/paths.md` | a transistor-level run of the whole path (arrival), OpenSTA on the same Liberty (arrival, slack) | path_spice.test path-tran-1, path-sta-1, path-sta-2 |
| fitted clk-to-Q, setup, Qcrit, whole tables | `reports/fit_*.md`, `write_liberty -fitted`, `write_qcrit -fitted` | ngspice at held-out shift and supply points the fit never saw | fit_seq.test, fit_comb.test, fit_tables.test fit-tables-heldout-1, fit_qcrit.test fit-qcrit-heldout-1 |
| morning answer (clock-to-output, setup, hold, min_pulse_width at one point, fresh and aged) | `report_ageing` | the same measurement procedures as the tables, whose entries are checked above at the sample's point; the morning answer's own point (20 ps, 1.44 fF) has no hand-written check | not checked at its own point: a gap |
| accuracy medians | `reports/accuracy_*.md` | a comparison with the shipped tables, not a simulation; the pairing (worst of the reference's groups) is tested on crossing synthetic groups | liberty_accuracy.test acc-when-1, acc-when-2 |
