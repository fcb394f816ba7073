* {{TITLE}}
* Input pin capacitance: the pin is driven by one normalized_driver_waveform edge ({{DIR}}); the
* charge the source delivers over the edge (integral of its current from {{T0}} to {{T1}} s)
* divided by VDD is the pin's {{DIR}}_capacitance. Other inputs held at constant levels.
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
.meas tran charge integ i(V_{{PIN}}) from={{T0}} to={{T1}}
.control
pre_osdi {{OSDI}}
.endc
.end
