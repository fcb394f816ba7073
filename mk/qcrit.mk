# Critical-charge targets (included by the Makefile).
#   make bench-qcrit  full Qcrit table of FLAVOUR/CORNER (default R TT): 7 cells, every storage node,
#                     state and clock phase, fresh + 22/41/77 mV AC and DC, independent check; all
#                     cores, cold cache (build/bench-qcrit-cache). Prints wall time, decks, decks per
#                     bisection; writes reports/qcrit_$(FLAVOUR)_$(CORNER).{csv,md}. No asserts.
#   make test-qcrit   the Qcrit tests (CI sample: DFFHQNx1, DHLx2, ICGx2; fresh and 41 mV DC)
QCRIT_FLAVOUR ?= R
QCRIT_CORNER ?= TT
.PHONY: bench-qcrit test-qcrit
bench-qcrit: setup
	$(TCLSH) scripts/bench_qcrit.tcl $(QCRIT_FLAVOUR) $(QCRIT_CORNER)

test-qcrit:
	$(TCLSH) tests/all.tcl -file 'qcrit*.test'
