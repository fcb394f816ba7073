* {{TITLE}}
* Per-device figures of one nmos and one pmos of a flavour (NFIN fins, l = LENGTH), each twice:
* at |Vds| = {{VDSAT}} V (Idsat at |Vgs| = {{VDSAT}} V, Vtsat) and at |Vds| = {{VDLIN}} V (Vtlin).
* Vt by constant current |Id| = {{ICRIT}} A: the gate voltage where log10|Id| crosses
* {{LOG_ICRIT}}, linear between sweep points (so interpolated in log Id). The sweep and the
* measures are control commands, since log10 of a device current is a vector operation.
.include {{MODEL_CARD}}
.temp {{TEMP}}
{{AGE_PARAMS}}
VG g 0 0
EGP gp 0 0 g 1
VNS dns 0 {{VDSAT}}
VNL dnl 0 {{VDLIN}}
VPS dps 0 -{{VDSAT}}
VPL dpl 0 -{{VDLIN}}
NNS dns g 0 0 {{NMOS}} l={{LENGTH}} nfin={{NFIN}} delvtrand={scathe_dvtn}
NNL dnl g 0 0 {{NMOS}} l={{LENGTH}} nfin={{NFIN}} delvtrand={scathe_dvtn}
NPS dps gp 0 0 {{PMOS}} l={{LENGTH}} nfin={{NFIN}} delvtrand={scathe_dvtp}
NPL dpl gp 0 0 {{PMOS}} l={{LENGTH}} nfin={{NFIN}} delvtrand={scathe_dvtp}
.control
* One OpenMP thread: with the default two, four ngspice threads on two cores spin-wait on
* each other (4 INVx1 decks on 2 cores: 101 s with two threads, 0.27 s with one).
set num_threads=1
pre_osdi {{OSDI}}
dc VG 0 {{VGMAX}} {{VSTEP}}
let ins = abs(i(VNS))
let ips = abs(i(VPS))
let lns = log10(abs(i(VNS)))
let lnl = log10(abs(i(VNL)))
let lps = log10(abs(i(VPS)))
let lpl = log10(abs(i(VPL)))
meas dc idsat_n find ins at={{VDSAT}}
meas dc idsat_p find ips at={{VDSAT}}
meas dc vtsat_n find v(g) when lns={{LOG_ICRIT}}
meas dc vtlin_n find v(g) when lnl={{LOG_ICRIT}}
meas dc vtsat_p find v(g) when lps={{LOG_ICRIT}}
meas dc vtlin_p find v(g) when lpl={{LOG_ICRIT}}
.endc
.end
