# Qcrit set-up of the seven sequential cells (issue 3): clock pin, the data pin that writes the
# stored value, the observed output, and the level of every other input. Nothing here names a
# flavour. The kit has no ASYNC_DFFHx1 netlist: its asynchronous flop is DFFASRHQNx1.
# For the ICG the stored value is the latched enable (ENA), observed at GCLK.
define_qcrit DFFHQNx1    -clock CLK -data D   -output QN
define_qcrit DFFLQx4     -clock CLK -data D   -output Q
define_qcrit DHLx2       -clock CLK -data D   -output Q
define_qcrit DLLx1       -clock CLK -data D   -output Q
define_qcrit ICGx2       -clock CLK -data ENA -output GCLK -tie {SE 0}
define_qcrit SDFHx1      -clock CLK -data D   -output QN   -tie {SE 0 SI 0}
define_qcrit DFFASRHQNx1 -clock CLK -data D   -output QN   -tie {RESETn 1 SETn 1}
