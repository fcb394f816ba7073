* Strike: collected charge {{Q_FC}} fC at node {{NODE}} ({{POLARITY}}),
* I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)) from {{TSTRIKE}} s: EXP with td1 = td2, peak
* parameter Q/(tf-tr) = {{IAMP}} A, tr = {{TR}} s, tf = {{TF}} s. VSTRIKE is an ammeter: qinj is
* the charge ngspice actually delivered (checked against Q in Tcl).
ISTRIKE {{I_FROM}} {{I_TO}} EXP(0 {{IAMP}} {{TSTRIKE}} {{TR}} {{TSTRIKE}} {{TF}})
VSTRIKE {{V_PLUS}} {{V_MINUS}} 0
.meas tran qinj integ i(VSTRIKE) from={{TSTRIKE}} to={{TSTOP}}
