# Liberty writer (issue 4, writer half)

Table files (`build/tables/<flavour>_<corner>_<age>_<stress>/<CELL>.tcl`, see ARCHITECTURE.md)
-> `write_liberty` -> `build/liberty/<set>/<CELL>.lib` (one complete library per cell)
-> `merge_liberty` -> `build/lib/scathe_asap7_<GROUP>_<flavour>_<corner>_<age>_<stress>.lib`.

| file | concern |
|---|---|
| lib/scathe/liberty_writer.tcl | read a table file, header of the shipped group, cell group text, per-cell write, merge |
| lib/scathe/liberty_accuracy.tcl | point errors against the shipped tables, summaries, morning answer (aged minus fresh) |
| lib/scathe/accuracy_report.tcl | reports/accuracy_<flavour>_<corner>.md and .png (gnuplot) |
| lib/scathe/commands_liberty.tcl | `write_liberty`, `merge_liberty`, `report_accuracy` |
| scripts/liberty_tools.tcl, scripts/check_liberty.tcl | OpenSTA and Yosys reading (any warning fails), Yosys mapping of tests/cases/counter_en.v (`lt::yosys_abc`: `dfflibmap` + `abc -liberty`, used by tests/liberty_abc.test on sample- and custom-grid libraries) |
| mk/liberty.mk | `make lib`, `make lib-check`, `make accuracy`, `make test-liberty` |

Decisions:
- **Groups.** A cell goes into the library of the shipped group that holds it: the seven
  sequential cells into `SEQ`; INVx1, INVx2, BUFx2 into `INVBUF`; NAND2x1, NOR2x1 into `SIMPLE`.
  Each library carries that group's shipped header, so it can replace the shipped file in a
  flow (the SEQ and INVBUF/SIMPLE headers differ: template names `_x1`, `default_max_transition`).
  A table naming `delay_template_7x7` is written with the group's template of the same grid.
- **Templates of the grids written.** Every table names a template whose own indices are the
  table's (Yosys ABC's Liberty reader asserts it; OpenSTA and Yosys `read_liberty` do not). A
  table on the header template's grid (the full 7x7) keeps the shipped name; any other grid (the
  3x3 sample, a custom `-slews`/`-loads` grid) gets a template named by kind, size and the first 8
  hex digits of the sha256 of its definition (`delay_template_3x3_1ea59384`,
  `mpw_constraint_template_3x1_...`), with the variables of the header template it stands for,
  written in the header after the shipped templates between `scathe-templates-begin/end`
  comments. The merge reads those blocks back, writes each template once (one name defined
  differently in two files: 2025) and checks that every table's indices equal its template's
  (2026: e.g. a file from a writer without grid templates).
- **Header.** Copied from the shipped file (units, thresholds, derate, operating conditions,
  templates, driver waveforms, voltage maps), comments removed; only `library` name, `comment`,
  `date` and `revision` are ours. A header comment states ngspice version, corner, age, stress
  law, constraint criterion and date, plus one `scathe-provenance` line per cell for the merge.
- **Cells.** Everything in a cell group comes from the table file (area from the LEF, pins with
  measured capacitances, state groups, tables). `pg_pin` VDD/VSS are added. A function of a
  statetable's internal node is written as `state_function`. An input pin without measured
  `capacitance`, `rise_capacitance`, `fall_capacitance` is refused (2017), as is a table whose
  size does not match its index (2009), a non-finite value (2007), a non-Liberty table name
  (2010) or a template the header lacks (2006). Errors 2001-2044.
- **Not written:** power tables, leakage, `max_capacitance`/`max_transition` on pins (not measured).
