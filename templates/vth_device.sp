* {{TITLE}}
* Single-device threshold by the constant-current criterion: |Id| = {{ICRIT}} A at |Vds| = {{VDS}} V.
* One pmos and one nmos of the same flavour in the same run, both on the prepared-netlist
* convention (delvtrand={scathe_dvtp} on p, {scathe_dvtn} on n), source and body at 0.
.include {{MODEL_CARD}}
.temp {{TEMP}}
{{AGE_PARAMS}}
VG g 0 0
EGN gn 0 0 g 1
VDP dp 0 -{{VDS}}
VDN dn 0 {{VDS}}
NP dp g 0 0 {{PMOS}} l={{LENGTH}} nfin={{NFIN}} delvtrand={scathe_dvtp}
NN dn gn 0 0 {{NMOS}} l={{LENGTH}} nfin={{NFIN}} delvtrand={scathe_dvtn}
.dc VG 0 -{{VMAX}} -0.0002
.meas dc vth_p find v(g) when i(VDP)={{ICRIT}}
.meas dc vth_n find v(gn) when i(VDN)=-{{ICRIT}}
.control
* One OpenMP thread: with the default two, four ngspice threads on two cores spin-wait on
* each other (4 INVx1 decks on 2 cores: 101 s with two threads, 0.27 s with one).
set num_threads=1
pre_osdi {{OSDI}}
.endc
.end
