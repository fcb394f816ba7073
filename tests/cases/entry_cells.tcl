# The cells of tests/checks_entries.test, defined with only the arcs whose entry types the landing
# sample's cells lack (falling_edge, preset, clear, recovery_rising, removal_rising) and DFFHQNx1's
# pulse width at 10 ps, so the check characterises no more than it checks. Functions and state groups as in cells/seq.tcl.
define_cell DLLx1 -kind latch -inputs {CLK D} -outputs {Q} -clock CLK -function {Q "IQ"}
define_state DLLx1 -latch {var1 IQ var2 IQN enable "!CLK" data_in "D"}
define_arc DLLx1 -from CLK -to Q -timing_type falling_edge -timing_sense non_unate

define_cell DFFASRHQNx1 -kind flop -inputs {CLK D RESETN SETN} -outputs {QN} -clock CLK -function {QN "IQN"}
define_state DFFASRHQNx1 -ff {var1 IQN var2 IQNN clocked_on "CLK" next_state "!D" preset "!RESETN" clear "!SETN" clear_preset_var1 L clear_preset_var2 L}
define_arc DFFASRHQNx1 -from RESETN -to QN -timing_type preset -timing_sense negative_unate -side {SETN 1}
define_arc DFFASRHQNx1 -from SETN -to QN -timing_type clear -timing_sense positive_unate -side {RESETN 1}
define_arc DFFASRHQNx1 -from CLK -to RESETN -timing_type recovery_rising -side {SETN 1}
define_arc DFFASRHQNx1 -from CLK -to RESETN -timing_type removal_rising -side {SETN 1}

# DFFHQNx1's pulse widths at 10 ps (issue 16's figure: the low pulse with D falling).
define_cell DFFHQNx1 -kind flop -inputs {CLK D} -outputs {QN} -clock CLK -function {QN "IQN"}
define_state DFFHQNx1 -ff {var1 IQN var2 IQNN clocked_on "CLK" next_state "!D"}
define_arc DFFHQNx1 -from CLK -to CLK -timing_type min_pulse_width

# SDFHx1's scan-enable checks: a setup and hold that Scathe takes as the worst of two conditions
# (D 0 SI 1 and D 1 SI 0), for the best-for-worst mutation of a constraint.
define_cell SDFHx1 -kind flop -inputs {CLK SE D SI} -outputs {QN} -clock CLK -function {QN "IQN"}
define_state SDFHx1 -ff {var1 IQN var2 IQNN clocked_on "CLK" next_state "(!D * !SE) + (!D * !SI) + (SE * !SI)"}
define_arc SDFHx1 -from CLK -to SE -timing_type setup_rising
define_arc SDFHx1 -from CLK -to SE -timing_type hold_rising
