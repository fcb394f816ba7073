# The morning answer for every sequential cell (included by the Makefile).
#   make morning  report_ageing for each of MORNING_CELLS at MORNING_AGES (stress DC and AC as
#                 MORNING_STRESS) at FLAVOUR/CORNER: clock-to-output, setup, hold, min_pulse_width
#                 and Qcrit of one storage node per cell; each answer on stdout and in
#                 build/reports/morning_<cell>_<flavour>_<corner>.md (examples/morning_all.tcl)
MORNING_CELLS ?= DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 SDFHx1 DFFASRHQNx1
MORNING_AGES ?= 41mV
MORNING_STRESS ?= dc
.PHONY: morning
morning: setup
	bin/scathe examples/morning_all.tcl $(FLAVOUR) $(CORNER) "$(MORNING_CELLS)" "$(MORNING_AGES)" "$(MORNING_STRESS)"
