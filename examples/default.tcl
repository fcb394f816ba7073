# Default example (`make example`): the morning question for an aged die, through the whole stack.
# DFFHQNx1, R flavour, TT: how much slower clk-to-Q, setup, hold and min_pulse_width are at
# 22/41/77 mV DC and AC, and how much less charge flips its slave storage node, against the fresh
# cell and beside the kit's shipped values (`make morning` asks the same of every sequential
# cell). Every number is an ngspice run made now (or a cache hit of one made earlier with the
# same deck). Progress lines (one per batch of decks, one per Qcrit bisection step) go to stderr;
# the answer, at the end, to stdout and to build/reports/morning_DFFHQNx1_R_TT.md.
puts "Scathe default example ([scathe::env::ngspice_version])"
puts "Cells: the kit's asynchronous flop is DFFASRHQNx1 (there is no ASYNC_DFFHx1 netlist)."
set_corner -corner TT -flavour R
load_cells
puts [report_ageing DFFHQNx1 -pin D -slew 20ps -load 1.44fF -ages {22mV 41mV 77mV} -stress {dc ac} -qcrit_nodes {SS}]
