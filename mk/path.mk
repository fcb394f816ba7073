# calc_path targets (included by the Makefile).
#   make path-tables  table files of the example paths' cells missing from build/tables, into
#                     build/path/tables (fresh and 41 mV DC; sequential cells on a 3x3 subgrid)
#   make path-report  reports/paths.md: calc_path vs whole-path ngspice vs OpenSTA (+SDF), fresh/aged
#   make test-path    the path tests (tests/path*.test)
SCATHE_BIN ?= bin/scathe
.PHONY: path-tables path-report test-path
path-tables:
	$(SCATHE_BIN) scripts/path_tables.tcl

path-report: path-tables
	$(SCATHE_BIN) scripts/path_report.tcl reports/paths.md

test-path:
	tclsh tests/all.tcl -file 'path*.test'
