# Liberty writer targets (included by the Makefile). Tables come from char_timing under
# build/tables/<flavour>_<corner>_<age>_<stress>/; nothing here runs ngspice.
#   make lib        per-cell build/liberty/<set>/<CELL>.lib, merged build/lib/scathe_asap7_<GROUP>_<set>.lib
#   make lib-check  OpenSTA + Yosys read every build/lib/*.lib (any warning fails), map counter_en.v
#   make accuracy   reports/accuracy_$(FLAVOUR)_$(CORNER).md and .png against the shipped NLDM (TABLES=dir;
#                   ACC_BEFORE=earlier.md shows that report's medians beside the new ones)
#   make test-liberty  the writer's tests
FLAVOUR ?= R
CORNER ?= TT
SCATHE_BIN ?= bin/scathe
TABLES ?= build/tables
ACC_BEFORE ?=

.PHONY: lib lib-check accuracy test-liberty
lib:
	$(SCATHE_BIN) scripts/write_liberty.tcl $(TABLES)
	$(SCATHE_BIN) scripts/merge_liberty.tcl

lib-check: lib
	tclsh scripts/check_liberty.tcl

accuracy:
	$(SCATHE_BIN) scripts/accuracy.tcl $(FLAVOUR) $(CORNER) $(TABLES) reports "$(ACC_BEFORE)"

test-liberty:
	tclsh tests/all.tcl -file 'liberty*.test'

# make sample-lib: samples/scathe_asap7_SEQ_R_TT_{fresh,dvt41mV}_dc_DFFHQNx1.lib (committed), from
# char_timing runs made now (full 7x7 grids), checked with OpenSTA and Yosys. scripts/sample_lib.tcl
.PHONY: sample-lib
sample-lib:
	$(SCATHE_BIN) scripts/sample_lib.tcl
