* {{TITLE}}
* Input capacitance of one pin (test helper of the Liberty writer tests, not a product deck):
* charge the driving source delivers over one driver-waveform edge, divided by VDD.
.include {{MODEL_CARD}}
{{NETLISTS}}
.temp {{TEMP}}
{{AGE_PARAMS}}
.param vdd={{VDD}}
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 {{PWL_IN}}
XDUT {{DUT_PORTS}} {{SUBCKT}}
CLOAD out 0 {{LOAD}}
.tran {{TSTEP}} {{TSTOP}}
.meas tran q_rise integ i(VIN) from={{R0}} to={{R1}}
.meas tran q_fall integ i(VIN) from={{F0}} to={{F1}}
.control
pre_osdi {{OSDI}}
.endc
.end
