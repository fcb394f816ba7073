* {{TITLE}}
* Combinational arc: one input toggles (first edge at t1, second at t2), other inputs held at
* non-controlling levels, output loaded by CLOAD. Delays at the header's input/output
* thresholds; transitions between the slew thresholds (raw; the derate is applied in Tcl).
.include {{MODEL_CARD}}
{{NETLISTS}}
.temp {{TEMP}}
{{AGE_PARAMS}}
.param vdd={{VDD}}
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 {{PWL_IN}}
{{SIDE_SOURCES}}
XDUT {{DUT_PORTS}} {{SUBCKT}}
CLOAD out 0 {{LOAD}}
.tran {{TSTEP}} {{TSTOP}}
.meas tran cell_rise trig v(in) val={{VIN_TH_FOR_RISE}} {{IN_EDGE_FOR_RISE}}=1 targ v(out) val={{VOUT_TH_RISE}} rise=1
.meas tran cell_fall trig v(in) val={{VIN_TH_FOR_FALL}} {{IN_EDGE_FOR_FALL}}=1 targ v(out) val={{VOUT_TH_FALL}} fall=1
.meas tran rise_transition trig v(out) val={{SLEW_LO_RISE}} rise=1 targ v(out) val={{SLEW_HI_RISE}} rise=1
.meas tran fall_transition trig v(out) val={{SLEW_HI_FALL}} fall=1 targ v(out) val={{SLEW_LO_FALL}} fall=1
.control
* One OpenMP thread: with the default two, four ngspice threads on two cores spin-wait on
* each other (4 INVx1 decks on 2 cores: 101 s with two threads, 0.27 s with one).
set num_threads=1
pre_osdi {{OSDI}}
.endc
.end
