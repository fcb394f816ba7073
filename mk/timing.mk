# char_timing targets (included by the Makefile).
#   make bench-timing  full fresh TT characterisation of DFFHQNx1 (7x7 grids) on all cores with a
#                      cold cache: wall time, decks run, decks and ngspice seconds per concern, decks
#                      per constraint point, pool use, deck times replayed on 8 processes. Prints, no
#                      asserts. $SCATHE_JOBS: processes; $SCATHE_BENCH_DIR: its folder (default build/).
#   make test-timing   the measurement tests (3x3 sample grids)
.PHONY: bench-timing test-timing
bench-timing: setup
	$(TCLSH) scripts/bench_timing.tcl

test-timing:
	$(TCLSH) tests/all.tcl -file 'timing*.test'

# make tables: char_timing into build/tables for TABLE_CELLS (default all twelve) at TABLE_AGES
# (0 = fresh; e.g. "22mV 41mV 77mV") under TABLE_STRESS (dc ac), grid TABLE_POINTS (full|sample),
# at FLAVOUR/CORNER. make accuracy then reads the sets. scripts/char_tables.tcl
TABLE_CELLS ?= all
TABLE_POINTS ?= full
TABLE_AGES ?= 0
TABLE_STRESS ?= dc
.PHONY: tables
tables: setup
	bin/scathe scripts/char_tables.tcl $(FLAVOUR) $(CORNER) "$(TABLE_CELLS)" $(TABLE_POINTS) "$(TABLE_AGES)" "$(TABLE_STRESS)"

# make device-report: reports/devices_R_TT.md, per-fin Idsat/Vtsat/Vtlin of the RVT cards,
# translated (card_compat 107) and as shipped, against the ASAP7 paper's Tables 3-4.
.PHONY: device-report
device-report: setup
	bin/scathe scripts/device_report.tcl
