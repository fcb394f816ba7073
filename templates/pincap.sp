* {{TITLE}}
* Input pin capacitance: pin {{PIN}} rises then falls (normalized_driver_waveform edges); the charge
* its source delivers over each edge (integral of the source current over the edge's span),
* divided by VDD, is the pin's rise / fall capacitance. Other inputs held at constant levels.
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
.meas tran charge_rise integ i(V_{{PIN}}) from={{T0_RISE}} to={{T1_RISE}}
.meas tran charge_fall integ i(V_{{PIN}}) from={{T0_FALL}} to={{T1_FALL}}
.control
* One OpenMP thread: with the default two, four ngspice threads on two cores spin-wait on
* each other (4 INVx1 decks on 2 cores: 101 s with two threads, 0.27 s with one).
set num_threads=1
pre_osdi {{OSDI}}
.endc
.end
