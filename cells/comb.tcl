# Combinational cells short flop-to-flop paths use (R flavour by default; nothing here names R).
define_cell INVx1 -kind combinational -inputs {A} -outputs {Y} -function {Y "!A"}
define_arc INVx1 -from A -to Y -timing_type combinational -timing_sense negative_unate

define_cell INVx2 -kind combinational -inputs {A} -outputs {Y} -function {Y "!A"}
define_arc INVx2 -from A -to Y -timing_type combinational -timing_sense negative_unate

define_cell BUFx2 -kind combinational -inputs {A} -outputs {Y} -function {Y "A"}
define_arc BUFx2 -from A -to Y -timing_type combinational -timing_sense positive_unate

define_cell NAND2x1 -kind combinational -inputs {A B} -outputs {Y} -function {Y "!(A&B)"}
define_arc NAND2x1 -from A -to Y -timing_type combinational -timing_sense negative_unate -side {B 1}
define_arc NAND2x1 -from B -to Y -timing_type combinational -timing_sense negative_unate -side {A 1}

define_cell NOR2x1 -kind combinational -inputs {A B} -outputs {Y} -function {Y "!(A|B)"}
define_arc NOR2x1 -from A -to Y -timing_type combinational -timing_sense negative_unate -side {B 0}
define_arc NOR2x1 -from B -to Y -timing_type combinational -timing_sense negative_unate -side {A 0}
