* {{TITLE}}
* Critical charge of a storage node: the cell's state is written by clock edges (normalized
* driver waveform, data inputs held at DC), then a double-exponential strike current (the
* STRIKE block, absent for the no-strike reference run) hits one node at {{TSTRIKE}} s.
* The output is sampled just before the strike and over [strike + 10 tf, end].
* Start-up without an operating point (uic): supply and high inputs ramp from 0, then the
* clock edges write the state.
.include {{MODEL_CARD}}
{{NETLISTS}}
.temp {{TEMP}}
{{AGE_PARAMS}}
.param vdd={{VDD}}
VDD vdd 0 {{PWL_VDD}}
VSS vss 0 0
VCLK clk 0 {{PWL_CLK}}
{{INPUT_SOURCES}}
XDUT {{DUT_PORTS}} {{SUBCKT}}
CLOAD out 0 {{LOAD}}
{{STRIKE}}
* Gear integration, as the timing decks use: with the default trapezoidal rule the 80 fC ceiling
* strike on SDFHx1 N_M6_d (phase high, D=0) stopped with 'Timestep too small' at the strike;
* gear runs it (qinj 80.02 fC). DFFHQNx1 MH and SS Qcrit are the same with both rules to the
* 0.01 fC step (1.73, 1.38, 2.51, 2.10 fC).
.option method=gear
* Convergence aid (runner.tcl retry_deck): a run stopping with 'Timestep too small' reruns once
* at half its largest step TMAX. Measured: the 80 fC ceiling strike on DFFASRHQNx1 N_M29_d (phase
* high, D=1, 77 mV DC) stopped 0.29 ps after the strike at TMAX 1 ps and ran at 0.5 ps; DFFHQNx1's
* 32 entries (fresh, 77 mV DC) searched at TMAX 0.5 ps equal those at 1 ps, two of them by one
* 0.01 fC step.
* scathe-retry-tstep: {{TMAX}}
.tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}} uic
.meas tran vout_pre find v(out) at={{TPRE}}
.meas tran vout_min min v(out) from={{TCHECK}} to={{TSTOP}}
.meas tran vout_max max v(out) from={{TCHECK}} to={{TSTOP}}
{{NODE_MEASURES}}
.control
* One OpenMP thread: with the default two, four ngspice threads on two cores spin-wait on
* each other (4 INVx1 decks on 2 cores: 101 s with two threads, 0.27 s with one).
set num_threads=1
pre_osdi {{OSDI}}
.endc
.end
