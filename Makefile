# Scathe: make targets. `make setup example` installs and runs the default example;
# `make test` installs and runs the whole test suite (what .ci/run calls).
SHELL := /bin/bash
TCLSH ?= tclsh
DEBS := tcllib tcllib-critcl gnuplot-nox
export TMPDIR ?= /tmp

.PHONY: setup example test test-full bench clean
setup:
	@missing=""; for p in $(DEBS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  SUDO=$$( [ "$$(id -u)" = 0 ] || echo sudo ); \
	  $$SUDO apt-get update -qq && DEBIAN_FRONTEND=noninteractive $$SUDO apt-get install -y -qq $$missing; \
	fi
	@for t in ngspice sta yosys; do command -v $$t >/dev/null || { echo "setup: $$t not on PATH"; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/asap7" || { echo 'setup: $$PDK_ROOT/asap7 not found'; exit 1; }
	@test -n "$$FLOW_HOME" -a -d "$$FLOW_HOME/platforms/asap7" || { echo 'setup: $$FLOW_HOME/platforms/asap7 not found'; exit 1; }

example: setup
	bin/scathe examples/default.tcl

# The landing suite (.ci/run): core, faults, fit proof, Liberty writer + OpenSTA/Yosys reading,
# table contract, storage-node mapping, path calculator arithmetic. The long characterisation
# files (timing_dffhqn, timing_aged, qcrit, path_spice) run in `make test-full`: their 2-core
# runtime is not yet measured, and a landing check must fit in 60 minutes.
CI_TESTS := core_*.test faults_*.test fit_*.test liberty_*.test timing_table.test qcrit_nodes.test path_calc.test
test: setup
	$(TCLSH) tests/all.tcl -file "$(CI_TESTS)"

test-full: setup
	$(TCLSH) tests/all.tcl

bench: setup
	$(TCLSH) scripts/bench_runner.tcl

clean:
	rm -rf build

-include mk/*.mk
