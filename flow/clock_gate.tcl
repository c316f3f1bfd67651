# ------------------------------------------------------------------------------
# clock_gate.tcl  swap the RTL clock gate for the flow-only one
# ------------------------------------------------------------------------------
# Sourced by the flow's synthesis (SYNTH_CANONICALIZE_TCL) after elaboration.
# The frontend names the elaborated gate after its instance, so the cells are
# found by their type's prefix, and a renamed or missing gate stops the run. The
# controller has five: the reset stages', the state clock's, and the step,
# power-good and counter clocks behind the state clock.
select -assert-count 5 $::env(DESIGN_NAME)/t:jab_ctrl_clock_gate*
chtype -set jab_ctrl_clock_gate $::env(DESIGN_NAME)/t:jab_ctrl_clock_gate*
read_verilog -overwrite [file join [file dirname [info script]] jab_ctrl_clock_gate.v]
hierarchy -check -top $::env(DESIGN_NAME)
select -assert-count 1 jab_ctrl_clock_gate/t:sg13g2_lgcp_1
