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
independent value), missed, error, or not applicable with the reason. A mutation is caught by the
entry's own claim, with two exceptions: after `sense` any failing claim of the group counts (a
transition does not depend on which input edge caused it: the rise_transition after a falling
clock edge is the same output edge shape, so the group is caught by its cell_rise and cell_fall);
after `swap_rf` on a group with one direction only (preset, clear, recovery, removal) the entry
stands under its partner's name, and that claim is checked. Not applicable:
- `sense` on min_pulse_width and on capacitances: neither has a timing sense or a related clock
  edge;
- `swap_rf` on capacitance: it is the larger of rise and fall, which a swap leaves unchanged
  (rise_capacitance and fall_capacitance are swapped and caught);
- `best` where Scathe's value is one measurement with no condition to choose from: clock-to-output
  and combinational arcs (see "Conditions" below), and the checks of DFFHQNx1, DHLx2, ICGx2 (SE
  held 0 by the arc) and DFFASRHQNx1's recovery and removal (only D 1 lets RESETN change the
  output). The best-for-worst mutation of a constraint is exercised on SDFHx1's scan-enable setup
  and hold, which Scathe takes over two conditions.

## Entry types

Rows: `entries::rows sample` (checked in `tests/ci_sample.test`, ci-entries-1 and
ci-entries-mut-1, on the landing sample's fresh SEQ library, grid indices 0 3 6) and
`entries::rows extra` (`tests/checks_entries.test`: the entry types the sample's cells lack,
DFFHQNx1's pulse widths at 10 ps and SDFHx1's scan-enable checks, on 1x1 characterisations of
cells defined with just those arcs, `tests/cases/entry_cells.tcl`). Points: delays at the
largest load, where rise and fall differ most (DFFHQNx1 CLK->QN at 5 ps / 0.72 fF: cell_rise and
cell_fall 2.3% apart, at 46.08 fF 12%), except preset and clear at 0.72 fF, where their
conditions differ most (transitions 0.2% apart at 46.08 fF, 11% at 0.72 fF); checks at a
constrained slew of 40 ps and a related slew of 5 ps on the sample (5/5 ps on the extra cells),
where every value is more than 2 ps from zero. Tolerance: the larger of the two figures.

| entry type | timing_type | where | point (ps, fF) | conditions | tolerance |
|---|---|---|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | rising_edge | DFFHQNx1 QN <- CLK | slew 5, load 46.08 | D toggled by the deck | 0.3 ps, 1% |
| the same four | falling_edge | DLLx1 Q <- CLK | 5, 46.08 | D toggled | 0.3 ps, 1% |
| the same four | combinational | DHLx2 Q <- D | 5, 46.08 | CLK 1 | 0.3 ps, 1% |
| cell_rise, rise_transition | preset | DFFASRHQNx1 QN <- RESETN | 5, 0.72 | CLK 0/1 x D 0/1 (worst) | 0.3 ps, 1% |
| cell_fall, fall_transition | clear | DFFASRHQNx1 QN <- SETN | 5, 0.72 | CLK 0/1 x D 0/1 (worst) | 0.3 ps, 1% |
| rise_constraint, fall_constraint | setup_rising | DFFHQNx1 D <- CLK | D 40, CLK 5 | - | 1 ps, 3% |
| rise_constraint, fall_constraint | hold_rising | DFFHQNx1 D <- CLK | D 40, CLK 5 | - | 1 ps, 3% |
| rise_constraint, fall_constraint | setup_falling | DHLx2 D <- CLK | D 40, CLK 5 | - | 1 ps, 3% |
| rise_constraint, fall_constraint | hold_falling | DHLx2 D <- CLK | D 40, CLK 5 | - | 1 ps, 3% |
| rise_constraint, fall_constraint | setup_rising (clock-gating setup) | ICGx2 ENA <- CLK | ENA 40, CLK 5 | SE 0 | 1 ps, 3% |
| rise_constraint, fall_constraint | hold_rising (clock-gating hold) | ICGx2 ENA <- CLK | ENA 40, CLK 5 | SE 0 | 1 ps, 3% |
| rise_constraint | recovery_rising | DFFASRHQNx1 RESETN <- CLK | RESETN 5, CLK 5 | SETN 1, D 1 | 1 ps, 3% |
| rise_constraint | removal_rising | DFFASRHQNx1 RESETN <- CLK | RESETN 5, CLK 5 | SETN 1, D 1 | 1 ps, 3% |
| rise_constraint (high), fall_constraint (low) | min_pulse_width | DFFHQNx1 CLK | slew 5 (sample), slew 10 (extra) | D 0, D 1 (worst) | 1 ps, 3% |
| rise_constraint, fall_constraint (worst of two conditions) | setup_rising, hold_rising | SDFHx1 SE <- CLK | SE 5, CLK 5 | D 0 SI 1, D 1 SI 0 (worst) | 1 ps, 3% |
| capacitance, rise_capacitance, fall_capacitance | (pin) | DFFHQNx1 D | slews 5, 40, 320 | CLK 0, CLK 1 (largest) | 0.5% |

Why these tolerances: the hand-written decks agree with Scathe's procedures to 0.09% or 0.08 ps
on delays, 1.1% or 0.12 ps on transitions (Scathe's transition decks step at 1 ps, a 0.25 ps step
gives 1-2% smaller fast transitions), 0.4% (0.18 ps) on the clear arc whose state is set another
way, and 0.03% on pin capacitance (`tests/cases/indep_delay_compare.tcl`, 2026-12-17). Constraint
and pulse-width searches stop at a 0.25 ps bracket, so 1 ps is four of its steps.

### How far the mutations land

Written and mutated values at each row's point (ps, fF), from the runs of ci-entries-1,
ci-entries-mut-1 (`SCATHE_CI_AGED="" SCATHE_CI_KEEP=1 tclsh tests/all.tcl -file ci_sample.test
-match ci-entries*`) and `tclsh tests/all.tcl -file checks_entries.test`, 2026-12-17, fresh
R TT. For a delay, "independent" is the hand-written deck's value; for a check or pulse width,
the tolerance of the bracket (every condition passes at written + tol, some fails at written -
tol). A mutated value is caught when it lies outside the tolerance of the independent value (a
delay) or its bracket gives the wrong verdicts (a check). Under "sense or edge swapped" the value
is unchanged and the group claims the other edge or sense: the number is the claim that failed
(for a transition, its group's delay, as the transition after the other edge is the same edge
shape; see above).

| row | entry | written | independent | x2 | rise/fall swapped | sense or edge swapped | best for worst |
|---|---|---|---|---|---|---|---|
| rising_edge | cell_rise | 238.347 | 238.348 | 476.694 caught | 210.125 caught | 238.347 caught | n/a |
| rising_edge | rise_transition | 411.577 | 411.580 | 823.154 caught | 319.426 caught | 238.347 caught | n/a |
| rising_edge | cell_fall | 210.125 | 210.402 | 420.25 caught | 238.347 caught | 210.125 caught | n/a |
| rising_edge | fall_transition | 319.426 | 319.400 | 638.852 caught | 411.577 caught | 238.347 caught | n/a |
| combinational | cell_rise | 119.346 | 119.346 | 238.692 caught | 109.902 caught | 119.346 caught | n/a |
| combinational | rise_transition | 209.84 | 209.840 | 419.68 caught | 161.913 caught | 119.346 caught | n/a |
| combinational | cell_fall | 109.902 | 109.835 | 219.804 caught | 119.346 caught | 109.902 caught | n/a |
| combinational | fall_transition | 161.913 | 161.910 | 323.826 caught | 209.84 caught | 119.346 caught | n/a |
| setup_rising | rise_constraint | 17.2073 | tol 1.00 ps | 34.4146 caught | 11.2684 caught | 17.2073 caught | n/a |
| setup_rising | fall_constraint | 11.2684 | tol 1.00 ps | 22.5368 caught | 17.2073 caught | 11.2684 caught | n/a |
| hold_rising | rise_constraint | -9.3363 | tol 1.00 ps | -18.6726 caught | 5.4686 caught | -9.3363 caught | n/a |
| hold_rising | fall_constraint | 5.4686 | tol 1.00 ps | 10.9372 caught | -9.3363 caught | 5.4686 caught | n/a |
| setup_falling | rise_constraint | 11.875 | tol 1.00 ps | 23.75 caught | 28.6585 caught | 11.875 caught | n/a |
| setup_falling | fall_constraint | 28.6585 | tol 1.00 ps | 57.317 caught | 11.875 caught | 28.6585 caught | n/a |
| hold_falling | rise_constraint | -6.5918 | tol 1.00 ps | -13.1836 caught | -18.5547 caught | -6.5918 caught | n/a |
| hold_falling | fall_constraint | -18.5547 | tol 1.00 ps | -37.1094 caught | -6.5918 caught | -18.5547 caught | n/a |
| clock_gating_setup | rise_constraint | 47.5098 | tol 1.43 ps | 95.0196 caught | 43.4597 caught | 47.5098 caught | n/a |
| clock_gating_setup | fall_constraint | 43.4597 | tol 1.30 ps | 86.9194 caught | 47.5098 caught | 43.4597 caught | n/a |
| clock_gating_hold | rise_constraint | -21.9727 | tol 1.00 ps | -43.9454 caught | -29.0527 caught | -21.9727 caught | n/a |
| clock_gating_hold | fall_constraint | -29.0527 | tol 1.00 ps | -58.1054 caught | -21.9727 caught | -29.0527 caught | n/a |
| min_pulse_width | rise_constraint | 35.4009 | tol 1.06 ps | 70.8018 caught | 25.5791 caught | n/a | 26.6704 caught |
| min_pulse_width | fall_constraint | 25.5791 | tol 1.00 ps | 51.1582 caught | 35.4009 caught | n/a | 18.8753 caught |
| pin_capacitance | capacitance | 0.560386 | 0.56107 | 1.12077 caught | n/a | n/a | 0.548589 caught |
| pin_capacitance | rise_capacitance | 0.560386 | 0.56107 | 1.12077 caught | 0.548589 caught | n/a | 0.439289 caught |
| pin_capacitance | fall_capacitance | 0.548589 | 0.54890 | 1.09718 caught | 0.560386 caught | n/a | 0.430571 caught |
| falling_edge | cell_rise | 214.296 | 214.302 | 428.592 caught | 197.12 caught | 214.296 caught | n/a |
| falling_edge | rise_transition | 411.497 | 411.490 | 822.994 caught | 314.309 caught | 411.497 caught | n/a |
| falling_edge | cell_fall | 197.12 | 197.058 | 394.24 caught | 214.296 caught | 197.12 caught | n/a |
| falling_edge | fall_transition | 314.309 | 314.310 | 628.618 caught | 411.497 caught | 214.296 caught | n/a |
| preset | cell_rise | 62.8546 | 62.786 | 125.709 caught | 62.8546 caught | 62.8546 caught | 48.8387 caught |
| preset | rise_transition | 18.3635 | 18.317 | 36.727 caught | 18.3635 caught | 18.3635 caught | 16.4003 caught |
| clear | cell_fall | 37.2218 | 37.046 | 74.4436 caught | 37.2218 caught | 37.2218 caught | 32.8106 caught |
| clear | fall_transition | 18.0333 | 18.003 | 36.0666 caught | 18.0333 caught | 18.0333 caught | 14.8779 caught |
| recovery_rising | rise_constraint | -15.0092 | tol 1.00 ps | -30.0184 caught | -15.0092 caught | -15.0092 caught | n/a |
| removal_rising | rise_constraint | 21.0938 | tol 1.00 ps | 42.1876 caught | 21.0938 caught | 21.0938 caught | n/a |
| min_pulse_width_10ps | rise_constraint | 35.6246 | tol 1.07 ps | 71.2492 caught | 25.8707 caught | n/a | 27.0279 caught |
| min_pulse_width_10ps | fall_constraint | 25.8707 | tol 1.00 ps | 51.7414 caught | 35.6246 caught | n/a | 20.2498 caught |
| setup_rising_worst | rise_constraint | 29.5037 | tol 1.00 ps | 59.0074 caught | 37.651 caught | 29.5037 caught | 17.8012 caught |
| setup_rising_worst | fall_constraint | 37.651 | tol 1.13 ps | 75.302 caught | 29.5037 caught | 37.651 caught | 12.2651 caught |
| hold_rising_worst | rise_constraint | -8.50022 | tol 1.00 ps | -17.0004 caught | 6.88147 caught | -8.50022 caught | -8.7530 missed (listed miss) |
| hold_rising_worst | fall_constraint | 6.88147 | tol 1.00 ps | 13.7629 caught | -8.50022 caught | 6.88147 caught | -27.0666 caught |

The one miss is listed, not failed (checks_entries.test keeps it in `::E(listed)`): SDFHx1 SE
hold_rising rise_constraint at 5/5 ps is -8.50 ps under its worst condition (D 1 SI 0) and
-8.75 ps under the other, 0.25 ps apart, inside the 1 ps tolerance, so a library written with
the best condition there cannot be told from the right one at this point. Its fall_constraint at
the same point is caught (6.88 against -27.07 ps).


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
