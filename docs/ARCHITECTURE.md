# Scathe architecture (for contributors)

Data flows one way: command -> plan -> deck -> run -> measure -> table -> writer.

| file (lib/scathe/) | concern |
|---|---|
| errors.tcl | `scathe_error ID msg` / `scathe_warn`: messages with stable IDs; bin/scathe prints them without traceback |
| cmdargs.tcl | `define_cmd_args`, `parse_key_args`, `check_argc`, `help` (OpenSTA style); a mistyped command in a script or the shell is error 105 naming the nearest commands (bin/scathe installs the handler) |
| units.tcl | one table of quantity kinds (unit, plausible range, example, why); `scathe::units::value cmd -opt "41mV" shift` / `values` -> SI value, a unit required (bare 0 only), prefixes and units without case but M refused; `help units` prints the rule and the table; `parse_quantity` (unit, no range) reads the Liberty header's units |
| log.tcl | `scathe::log::msg`, `scathe::log::progress` |
| env.tcl | `$PDK_ROOT`/`$FLOW_HOME` lookups, cache folder (`$SCATHE_CACHE`, default build/cache; checked before anything is written below it: a folder that cannot be created is error 902, a path over 3935 bytes or a name over 255 bytes error 903; a read-only folder is read, and a miss there stops at its first write with error 904), ngspice version, cores |
| libheader.tcl | shipped Liberty: `scathe::liberty::header path` (units, thresholds, derate, PVT, templates, driver waveforms); `ref_table` / `ref_pin_attr` read reference values (reports and tests only) |
| card.tcl | the model card a deck includes: `card_compat 107` (default) a generated copy below `<cache>/cards/` with each model's BSIM-CMG 107 fin widths restored in the 111 model (GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived from its own TFIN/HFIN/EOT/EPSROX; docs/CARD_TRANSLATION.md), `none` the kit's card |
| corners.tcl | corner TT/FF/SS, flavour R/L/SL, view, VDD, temp (defaults from the shipped header), card mode (`model_card`, `card_tag`: sets of `none` end `_rawcard`), `conditions` (the operating point every table states), `condition_tag` (set-name parts of non-nominal conditions), `condition_diff`, `parse_describe`, `describe`, `temp_flag` |
| netlist.tcl | `scathe::netlist::prepare CELL` -> dict path ports subckt ...: generated copy of the kit netlist (M->N, W dropped, 1e-5 ohm clamp, delvtrand={scathe_dvtp}/{scathe_dvtn}) |
| ageing.tcl | `set_age` state, stress law, `scathe::age::params` (the two .param values), `tag`, `describe` |
| cells.tcl | registry of `define_cell` / `define_arc`; `catalogue`: which cells/*.tcl file names which cells (read as text), for `load_cells CELL` |
| stimulus.tcl | `scathe::stim::pwl start_level {t50 dir ...} slew vdd`: normalized_driver_waveform PWL, edges placed by their 50% crossing |
| deck.tcl | `scathe::deck::fill TEMPLATE values`, `scathe::deck::common title netlists` (TITLE MODEL_CARD OSDI NETLISTS TEMP VDD AGE_PARAMS) |
| cache.tcl | deck-hash key (deck, included files, ngspice version and invocation: flags, environment, Scathe's spinit), atomic entries with checksums (a failed write is error 904), per-key lock files `<cache>/locks/<key>.lock` (host, pid, start time; created whole by a hard link) |
| runner.tcl | `scathe::run::batch decks label` -> list of measure dicts (bounded pool, cache first, longest decks started first, equal decks run once). Every run is `ngspice -b -n <cache>/decks/<key>.sp` under `env -i` (PATH, HOME = run folder, SPICE_SCRIPTS = templates/ngspice with Scathe's empty spinit, OMP_NUM_THREADS=1, LC_ALL=C, SCATHE_*), each pool slot in its own folder `<cache>/run/<host>-<pid>/w<slot>`; a deck runs under its key's lock: a deck locked by another process waits aside (polled, `lock_polls` polls, then error 1102) while the pool runs the rest, and a lock left by a process that is gone is taken over |
| lockstep.tcl | `scathe::lockstep::run scripts`: several measurements advance together; each script's `run::batch` calls join one merged batch per step (coroutines), so the pool is filled by all of them; each script sees the values it would see alone; with a label, a progress line per merged batch |
| measure.tcl | parse .measure output (and `meas` commands of a .control section); failures raise error 1001 naming the deck; `* scathe-optional: name` lets a measure fail as the word `failed` |
| search.tcl | `scathe::search::bisect searches make_deck judge resolution label ?max_iter? ?progress?` (lockstep batch bisection: min_pulse_width, Qcrit; progress 1 logs each step, as Qcrit does) and `interpolate ... score ...` (same contract; probes placed by regula falsi/Illinois on a continuous score of the same decks, the judge alone decides, the result is still the upper end of a judged bracket no wider than the resolution: constraints) |
| comb.tcl | combinational arc measurement (templates/comb_delay.sp) |
| device.tcl | single-device threshold (templates/vth_device.sp); per-fin Idsat, Vtsat, Vtlin (templates/device_iv.sp) and their gate against the ASAP7 paper's table (`published`, `bounds`, `compare`) |
| fit.tcl | quadratic response surface of a quantity over threshold shift and VDD (form and source in its header), sweep/fit/verify (`sweep_on`: the shift on the p- or, as planted fault, n-devices), training grid and held-out points, `file_lines` of a stored fit file |
| seqinfo.tcl, seq_deck.tcl | clocking of a sequential cell (active/closing edge, captured output), deck parts shared by the sequential templates (sources, options, time step) |
| seq_delay.tcl | clock-to-output and async-to-output decks (templates/seq_delay.sp) |
| constraint.tcl | setup/hold/recovery/removal: one plan per table point, search (search::interpolate, score: the pushed-out delay against the criterion's limit) on the stated pushout criterion (templates/seq_check.sp). Tables are solved coarse-to-fine: the corners and middle of the grid first, then every other point searched in a window around the guess from them (quadratic in log slew through the coarse points). Decks start 20 ps before the first clock edge and stop 10 ps after the check time. ICG hold checks also probe both latch storage nodes (templates/seq_probe.sp measures, storage_nodes.tcl): the state must stay within 10% VDD of its relaxed excursion, not only GCLK |
| mpw.tcl | min_pulse_width by bisection on the pulse width |
| pincap.tcl | input pin capacitance (templates/pincap.sp): capacitance, rise_capacitance, fall_capacitance |
| area.tcl | cell area from the kit's LEF SIZE |
| char_timing.tcl | `char_timing`: every arc of a cell on the header's grids -> table file (below); the arcs and the pin capacitances are measured in one lockstep (lockstep.tcl) |
| liberty_writer.tcl, commands_liberty.tcl | `write_liberty`, `merge_liberty` (per-cell files, merged libraries named with the age and conditions; the header states the tables' supply and temperature) |
| liberty_accuracy.tcl, accuracy_report.tcl | errors of our tables against the shipped NLDM (bilinear lookup), `verdict` (median per arc type against a bound; missing or garbled input fails; the specification's 25% for schematic netlists is `schematic_bound`), `report_accuracy` -> reports/accuracy_<flavour>_<corner>.md |
| commands_fit.tcl | `verify_fit` and fitted answers between training points -> reports/fit_<flavour>_<corner>.md (`-tables` adds the whole-table proof below, `-qcrit` the per-entry Qcrit proof) |
| fit_tables.tcl | whole tables from the fit: a table file as a skeleton (every measured number replaced by `@k`) plus one fit per number; training by char_timing at fit::training_grid, `<CELL>.tables.fit` read/write, evaluation at any shift and supply (no ngspice), comparison with direct tables per cell and arc type |
| commands_fit_tables.tcl | `fit_tables` (train, fit, write build/liberty/<flavour>_<corner>_fit/<CELL>.tables.fit), `write_liberty -fitted` (table files under build/fit/tables/<set>_fitted/, Liberty named with age and supply, marked fitted or extrapolated), the held-out proof of `verify_fit -tables` |
| fit_qcrit.tcl | Qcrit of every storage-node entry (cell, node, stored value, clock phase) from the fit: char_qcrit's searches (qcrit::plan/run on fitseq::qcrit_refs) at fit::training_grid, one ln fit per entry (no upset at every point: recorded, no fit; at some points only: error 1903), `<CELL>.qcrit.fit` read/write, evaluation at any shift and supply (no ngspice), direct searches of the fitted entries at held-out points |
| commands_fit_qcrit.tcl | `fit_qcrit` (train, fit, write build/liberty/<flavour>_<corner>_fit/<CELL>.qcrit.fit), the fitted result `write_qcrit -fitted` writes (build/qcrit/qcrit_<set>_fitted.{csv,md}, marked fitted or extrapolated), the held-out section of `verify_fit -qcrit` |
| ageing_report.tcl | the morning answer's measurements and text: for any sequential cell, its clock arc (an ICG's CLK->GCLK), setup and hold of its data pin and min_pulse_width of its clock, each arc with its own -side levels held (stated), at each age against fresh and beside the shipped value at the same point; aligned columns, a legend for every abbreviation and `-`, numbers to the resolution they were found with |
| commands_ageing.tcl | `report_ageing`: arguments, one progress line per batch on stderr, the answer returned and written to build/reports/morning_<cell>_<flavour>_<corner>.md |
| commands.tcl | user commands of the core |
| storage_nodes.tcl | storage nodes from the .cdl (two-net drive loops), mapped to extracted PM nets by colour refinement of the device graph; n-/p-drain strike nodes |
| qcrit.tcl | Qcrit decks (templates/qcrit_cell.sp + qcrit_strike.sp), reference states with the 5%-of-VDD mapping check, searches, judge, direct checks |
| qcrit_table.tcl | Qcrit rows in fC, change vs fresh, SERR = exp((Qf - Qa)/Qs), independent check of a table |
| qcrit_report.tcl | `write_qcrit`: reports/qcrit_<flavour>_<corner>.{csv,md}; a fitted result (its meta names the set and says fitted) is written as qcrit_<set>_fitted.{csv,md} |
| commands_qcrit.tcl | define_qcrit, report_storage_nodes, char_qcrit, check_qcrit, write_qcrit (`-fitted`: from commands_fit_qcrit.tcl, no ngspice) (cells/seq_qcrit.tcl holds the set-up of the seven cells) |
| path_netlist.tcl | `scathe::pathnl::load_spec` (structural Verilog of our cells, or a Tcl list), `trace` -> launch flop, combinational stages, capture flop, clock stages (ICG) |
| path_tables.tcl | table files for calc_path missing from build/tables, measured with char_timing's code into build/path/tables (arc subset allowed) by `make path-tables`; calc_path itself never measures a missing table |
| path_calc.tcl | `scathe::pathcalc::calc`: OpenSTA-style bilinear lookup, slew propagation, pin-cap + wire loads, arrival/required/slack (setup or hold); reads the tables of char_timing's set name and refuses one made under other conditions (2211); every lookup outside a table's index range is listed as extrapolated in the result and report |
| set_prop.tcl | struck-gate SET table (templates/set_gate.sp + qcrit_strike.sp), stage-by-stage width propagation, masking, latching window |
| sdf_writer.tcl | SDF 3.0 of a calc_path result (IOPATH, SETUP/HOLD) |
| path_sim.tcl | whole-path transistor-level reference (templates/path_tran.sp): arrivals/slews, strike pulse widths |
| path_sta.tcl | OpenSTA comparison: Liberty from the same table files, SDC, scripts/path_sta.tcl |
| commands_path.tcl | calc_path, sim_path |

Templates live in `templates/*.sp` with `{{NAME}}` placeholders; every deck ends with a
`.control set num_threads=1; pre_osdi <osdi> .endc` block (one OpenMP thread: two threads per
ngspice spin-wait against each other on a 2-core machine, 40-400x slower) so it reruns by hand as the runner runs it: `env -i PATH="$PATH" SPICE_SCRIPTS=templates/ngspice OMP_NUM_THREADS=1 LC_ALL=C ngspice -b -n <deck>` (no user or system init file: templates/ngspice/spinit says why).

## Table files (measurement -> Liberty writer)
`char_timing` stores one Tcl dict per cell and (flavour, corner, age, stress, conditions) in
`build/tables/<set>/<CELL>.tcl` (Liberty units: ps, fF). Every table states the operating point
it was made at in `conditions {view .. vdd .. temp .. card_compat ..}` (`corner::conditions`).
The set name (`chartiming::set_tag` from the current state, `libwriter::set_name` from a table's
own keys) is `<flavour>_<corner>_<age>_<stress>`, then `_ndevices` when the shift is on the
n-devices (planted-fault mode, table key `devices n`), then one part per condition other than
the corner's nominal (`corner::condition_tag`): supply `_0p63V`, temperature `_150C` / `_m60C`,
view `_schematic`, card `_rawcard`. So no run overwrites the tables of another condition; the
Liberty header states the real supply and temperature (`nom_voltage`, `nom_temperature`, the
operating condition and its `PVT_<V>V_<T>C` name) and its `comment` says `extrapolated` for a
temperature outside -40..125 C. A reader checks a table against its folder
(`libwriter::read_set_table`: write_liberty, the accuracy report) or against the current
conditions (calc_path, error 2211); a table written before `conditions` existed is read by its
meta's operating-point line (`corner::parse_describe`). Tables evaluated from a fit carry
`fitted 1` and the set name ends in `_fitted`. Fit files go to
`build/liberty/<flavour>_<corner>[_150C][_schematic][_rawcard]_fit/` (`fittab::fit_tag`: the
supply is a variable of the fit) and are refused under other conditions (`fit::file_lines`,
error 1715). The fit's training and held-out runs are written below `build/fit/` (train/,
direct/), not `build/tables/`, so the accuracy report never reads them.

```
cell DFFHQNx1  flavour R  corner TT  age fresh  stress dc  meta {ngspice .. describe .. criterion ..}
kind flop  area 0.2916
ff {IQN IQNN clocked_on CLK next_state D}          ;# or latch {...} / statetable {...} / clock_gating_integrated_cell ...
pins {
  CLK {direction input clock true capacitance 0.52 rise_capacitance .. fall_capacitance ..}
  QN  {direction output function "IQN"}
}
timing {
  {pin QN related_pin CLK timing_type rising_edge timing_sense non_unate
   tables {cell_rise {template delay_template_7x7 index_1 {..} index_2 {..} values {{..} ..}} cell_fall {..} ..}}
  {pin D related_pin CLK timing_type setup_rising tables {rise_constraint {template constraint_template_7x7 ..} fall_constraint {..}}}
}
```
