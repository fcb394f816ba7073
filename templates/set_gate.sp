* {{TITLE}}
* Single-event transient of one gate: inputs held at DC levels, output loaded by CLOAD, a
* double-exponential strike current (STRIKE block: templates/qcrit_strike.sp, as char_qcrit)
* into the output node at {{TSTRIKE}} s (measures from {{TMEAS}} s: a strong strike passes 90% within
* the first time step). width: 50%-of-VDD pulse width; tlead: time of the
* leading 50% crossing; lead/trail_slew: 10-90% times of the pulse's two edges; lead/trail_half:
* 10-50% times of the edges (for a pulse that does not reach the far 10/90% level); width_far: time
* spent beyond the far 10/90% level; vext: extreme.
* scathe-optional: width tlead lead_slew trail_slew lead_half trail_half width_far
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
{{STRIKE}}
.tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
.meas tran width trig v(out) val={{VHALF}} {{LEAD}}=1 td={{TMEAS}} targ v(out) val={{VHALF}} {{TRAIL}}=1 td={{TMEAS}}
.meas tran tlead when v(out)={{VHALF}} {{LEAD}}=1 td={{TMEAS}}
.meas tran lead_slew trig v(out) val={{LEAD_V0}} {{LEAD}}=1 td={{TMEAS}} targ v(out) val={{LEAD_V1}} {{LEAD}}=1 td={{TMEAS}}
.meas tran trail_slew trig v(out) val={{LEAD_V1}} {{TRAIL}}=1 td={{TMEAS}} targ v(out) val={{LEAD_V0}} {{TRAIL}}=1 td={{TMEAS}}
.meas tran lead_half trig v(out) val={{LEAD_V0}} {{LEAD}}=1 td={{TMEAS}} targ v(out) val={{VHALF}} {{LEAD}}=1 td={{TMEAS}}
.meas tran trail_half trig v(out) val={{VHALF}} {{TRAIL}}=1 td={{TMEAS}} targ v(out) val={{LEAD_V0}} {{TRAIL}}=1 td={{TMEAS}}
.meas tran width_far trig v(out) val={{LEAD_V1}} {{LEAD}}=1 td={{TMEAS}} targ v(out) val={{LEAD_V1}} {{TRAIL}}=1 td={{TMEAS}}
.meas tran vext {{EXT}} v(out) from={{TMEAS}} to={{TSTOP}}
.control
* One OpenMP thread: with the default two, four ngspice threads on two cores spin-wait on
* each other (4 INVx1 decks on 2 cores: 101 s with two threads, 0.27 s with one).
set num_threads=1
pre_osdi {{OSDI}}
.endc
.end
