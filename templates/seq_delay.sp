* {{TITLE}}
* Sequential delay: every input driven (constants or normalized_driver_waveform PWL); the state
* is set by an earlier clock edge; the output rise is launched by an edge of {{TRIG_RISE}} after
* {{TD_RISE}} s and the output fall by an edge of {{TRIG_FALL}} after {{TD_FALL}} s.
* Delays at the header's input/output thresholds; transitions between the slew thresholds (raw;
* the derate is applied in Tcl).
.include {{MODEL_CARD}}
{{NETLISTS}}
.temp {{TEMP}}
{{AGE_PARAMS}}
.param vdd={{VDD}}
{{OPTIONS}}
VDD vdd 0 {vdd}
VSS vss 0 0
{{SOURCES}}
XDUT {{DUT_PORTS}} {{SUBCKT}}
CLOAD out 0 {{LOAD}}
.tran {{TSTEP}} {{TSTOP}}
.meas tran cell_rise trig v({{TRIG_RISE}}) val={{VIN_TH_RISE}} {{TRIG_DIR_RISE}}=1 td={{TD_RISE}} targ v(out) val={{VOUT_TH_RISE}} rise=1 td={{TD_RISE}}
.meas tran cell_fall trig v({{TRIG_FALL}}) val={{VIN_TH_FALL}} {{TRIG_DIR_FALL}}=1 td={{TD_FALL}} targ v(out) val={{VOUT_TH_FALL}} fall=1 td={{TD_FALL}}
.meas tran rise_transition trig v(out) val={{SLEW_LO_RISE}} rise=1 td={{TD_RISE}} targ v(out) val={{SLEW_HI_RISE}} rise=1 td={{TD_RISE}}
.meas tran fall_transition trig v(out) val={{SLEW_HI_FALL}} fall=1 td={{TD_FALL}} targ v(out) val={{SLEW_LO_FALL}} fall=1 td={{TD_FALL}}
.control
* One OpenMP thread: with the default two, four ngspice threads on two cores spin-wait on
* each other (4 INVx1 decks on 2 cores: 101 s with two threads, 0.27 s with one).
set num_threads=1
pre_osdi {{OSDI}}
.endc
.end
