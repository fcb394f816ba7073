# Scathe: make targets. `make setup example` installs and runs the default example;
# `make test` installs and runs the whole test suite (what .ci/run calls).
SHELL := /bin/bash
TCLSH ?= tclsh
DEBS := tcllib tcllib-critcl gnuplot-nox
export TMPDIR ?= /tmp

.PHONY: setup example test bench clean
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

test: setup
	$(TCLSH) tests/all.tcl

bench: setup
	$(TCLSH) scripts/bench_runner.tcl

clean:
	rm -rf build

-include mk/*.mk
