# The seven sequential cells of the Qcrit and char_timing issues (R flavour by default; nothing here names R).
# The kit has no ASYNC_DFFHx1 netlist: its asynchronous-set/reset flop is DFFASRHQNx1 (used here instead).
# Functions, state groups and arcs use Liberty's own names; pin polarity follows the kit netlists.
# -side holds the named other inputs at a level while an arc is measured.

# --- DFFHQNx1: rising-edge D flop, inverted output --------------------------------------------
define_cell DFFHQNx1 -kind flop -inputs {CLK D} -outputs {QN} -clock CLK -function {QN "IQN"}
define_state DFFHQNx1 -ff {var1 IQN var2 IQNN clocked_on "CLK" next_state "!D"}
define_arc DFFHQNx1 -from CLK -to QN -timing_type rising_edge -timing_sense non_unate
define_arc DFFHQNx1 -from CLK -to D -timing_type setup_rising
define_arc DFFHQNx1 -from CLK -to D -timing_type hold_rising
define_arc DFFHQNx1 -from CLK -to CLK -timing_type min_pulse_width

# --- DFFLQx4: falling-edge D flop, true output --------------------------------------------------
define_cell DFFLQx4 -kind flop -inputs {CLK D} -outputs {Q} -clock CLK -function {Q "IQ"}
define_state DFFLQx4 -ff {var1 IQ var2 IQN clocked_on "!CLK" next_state "D"}
define_arc DFFLQx4 -from CLK -to Q -timing_type falling_edge -timing_sense non_unate
define_arc DFFLQx4 -from CLK -to D -timing_type setup_falling
define_arc DFFLQx4 -from CLK -to D -timing_type hold_falling
define_arc DFFLQx4 -from CLK -to CLK -timing_type min_pulse_width

# --- DHLx2: latch transparent while CLK is high; closes on the falling edge --------------------
define_cell DHLx2 -kind latch -inputs {CLK D} -outputs {Q} -clock CLK -function {Q "IQ"}
define_state DHLx2 -latch {var1 IQ var2 IQN enable "CLK" data_in "D"}
define_arc DHLx2 -from CLK -to Q -timing_type rising_edge -timing_sense non_unate
define_arc DHLx2 -from D -to Q -timing_type combinational -timing_sense positive_unate -side {CLK 1}
define_arc DHLx2 -from CLK -to D -timing_type setup_falling
define_arc DHLx2 -from CLK -to D -timing_type hold_falling
define_arc DHLx2 -from CLK -to CLK -timing_type min_pulse_width

# --- DLLx1: latch transparent while CLK is low; closes on the rising edge ----------------------
define_cell DLLx1 -kind latch -inputs {CLK D} -outputs {Q} -clock CLK -function {Q "IQ"}
define_state DLLx1 -latch {var1 IQ var2 IQN enable "!CLK" data_in "D"}
define_arc DLLx1 -from CLK -to Q -timing_type falling_edge -timing_sense non_unate
define_arc DLLx1 -from D -to Q -timing_type combinational -timing_sense positive_unate -side {CLK 0}
define_arc DLLx1 -from CLK -to D -timing_type setup_rising
define_arc DLLx1 -from CLK -to D -timing_type hold_rising
define_arc DLLx1 -from CLK -to CLK -timing_type min_pulse_width

# --- ICGx2: integrated clock gate, latch_posedge_precontrol; GCLK = CLK & latched (ENA|SE) ------
define_cell ICGx2 -kind icg -inputs {ENA SE CLK} -outputs {GCLK} -clock CLK -function {GCLK "CLK & IQ"}
define_state ICGx2 -clock_gating_integrated_cell latch_posedge_precontrol \
    -statetable {inputs "CLK ENA SE" outputs "IQ" table "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N" internal_node IQ \
                 clock_gate_clock_pin CLK clock_gate_enable_pin ENA clock_gate_test_pin SE clock_gate_out_pin GCLK}
define_arc ICGx2 -from CLK -to GCLK -timing_type combinational -timing_sense positive_unate -side {ENA 1 SE 0}
define_arc ICGx2 -from CLK -to ENA -timing_type setup_rising -side {SE 0}
define_arc ICGx2 -from CLK -to ENA -timing_type hold_rising -side {SE 0}
define_arc ICGx2 -from CLK -to SE -timing_type setup_rising -side {ENA 0}
define_arc ICGx2 -from CLK -to SE -timing_type hold_rising -side {ENA 0}

# --- SDFHx1: rising-edge scan flop, QN = !(SE ? SI : D) -----------------------------------------
define_cell SDFHx1 -kind flop -inputs {CLK SE D SI} -outputs {QN} -clock CLK -function {QN "IQN"}
define_state SDFHx1 -ff {var1 IQN var2 IQNN clocked_on "CLK" next_state "(!D * !SE) + (!D * !SI) + (SE * !SI)"}
define_arc SDFHx1 -from CLK -to QN -timing_type rising_edge -timing_sense non_unate -side {SE 0 SI 0}
define_arc SDFHx1 -from CLK -to D -timing_type setup_rising -side {SE 0}
define_arc SDFHx1 -from CLK -to D -timing_type hold_rising -side {SE 0}
define_arc SDFHx1 -from CLK -to SI -timing_type setup_rising -side {SE 1}
define_arc SDFHx1 -from CLK -to SI -timing_type hold_rising -side {SE 1}
define_arc SDFHx1 -from CLK -to SE -timing_type setup_rising
define_arc SDFHx1 -from CLK -to SE -timing_type hold_rising
define_arc SDFHx1 -from CLK -to CLK -timing_type min_pulse_width

# --- DFFASRHQNx1: rising-edge flop with active-low async RESETN/SETN (kit's stand-in for ASYNC_DFFHx1)
# Output is QN, so RESETN low drives QN high (Liberty 'preset' of IQN) and SETN low drives QN low ('clear').
define_cell DFFASRHQNx1 -kind flop -inputs {CLK D RESETN SETN} -outputs {QN} -clock CLK -function {QN "IQN"}
define_state DFFASRHQNx1 -ff {var1 IQN var2 IQNN clocked_on "CLK" next_state "!D" preset "!RESETN" clear "!SETN" clear_preset_var1 L clear_preset_var2 L}
define_arc DFFASRHQNx1 -from CLK -to QN -timing_type rising_edge -timing_sense non_unate -side {RESETN 1 SETN 1}
define_arc DFFASRHQNx1 -from RESETN -to QN -timing_type preset -timing_sense negative_unate -side {SETN 1}
define_arc DFFASRHQNx1 -from SETN -to QN -timing_type clear -timing_sense positive_unate -side {RESETN 1}
define_arc DFFASRHQNx1 -from CLK -to D -timing_type setup_rising -side {RESETN 1 SETN 1}
define_arc DFFASRHQNx1 -from CLK -to D -timing_type hold_rising -side {RESETN 1 SETN 1}
define_arc DFFASRHQNx1 -from CLK -to RESETN -timing_type recovery_rising -side {SETN 1}
define_arc DFFASRHQNx1 -from CLK -to RESETN -timing_type removal_rising -side {SETN 1}
define_arc DFFASRHQNx1 -from CLK -to SETN -timing_type recovery_rising -side {RESETN 1}
define_arc DFFASRHQNx1 -from CLK -to SETN -timing_type removal_rising -side {RESETN 1}
define_arc DFFASRHQNx1 -from CLK -to CLK -timing_type min_pulse_width -side {RESETN 1 SETN 1}
define_arc DFFASRHQNx1 -from RESETN -to RESETN -timing_type min_pulse_width -side {SETN 1}
define_arc DFFASRHQNx1 -from SETN -to SETN -timing_type min_pulse_width -side {RESETN 1}
