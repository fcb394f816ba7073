# char_timing targets (included by the Makefile).
#   make bench-timing  full fresh TT characterisation of DFFHQNx1 (7x7 grids) on all cores with a
#                      cold cache: wall time, decks run, decks per constraint point. Prints, no asserts.
#   make test-timing   the measurement tests (3x3 sample grids)
.PHONY: bench-timing test-timing
bench-timing: setup
	$(TCLSH) scripts/bench_timing.tcl

test-timing:
	$(TCLSH) tests/all.tcl -file 'timing*.test'
