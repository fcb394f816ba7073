# Default example (`make example`): the morning question for an aged die, through the whole stack.
# DFFHQNx1, R flavour, TT: how much slower clk-to-Q and setup are at 22/41/77 mV DC and AC, and
# how much less charge flips its slave storage node, against the fresh cell. Every number is an
# ngspice run made now (or a cache hit of one made earlier with the same deck). Progress lines (one
# per age, one per Qcrit bisection step) go to stderr; the answer, at the end, to stdout.
puts "Scathe default example ([scathe::env::ngspice_version])"
puts "Cells: the kit's asynchronous flop is DFFASRHQNx1 (there is no ASYNC_DFFHx1 netlist)."
set_corner -corner TT -flavour R
load_cells
puts [report_ageing DFFHQNx1 -pin D -slew 20ps -load 1.44fF -ages {22mV 41mV 77mV} -stress {dc ac} -qcrit_nodes {SS}]
