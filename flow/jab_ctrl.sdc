# ------------------------------------------------------------------------------
# jab_ctrl.sdc  controller constraints for the kit's flow
# ------------------------------------------------------------------------------
current_design jab_ctrl

set clk_period 100.0

# ---- clocks --------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# The state registers run from the clock gate, one clk edge in eight outside
# SEQ. In SEQ the gate passes consecutive clk edges, so the bench's timing run
# sets state_clock_divide to 1 before reading this file.
if {![info exists state_clock_divide]} {
    set state_clock_divide 8
}
create_generated_clock -name state_clk -source [get_ports clk] \
    -divide_by $state_clock_divide [get_pins clock_gate.icg/GCLK]

# ---- ports ---------------------------------------------------------------------

# Every neighbour is a kit flip-flop or comparator behind one sg13g2_buf_1 on the
# logic rail. 20 ns of the period is left to the far side on both edges.
set io_delay    20.0
set port_load   0.005
set data_inputs [get_ports {pg_raw up_raw}]
set static_pins [get_ports {force_en force_cfg[*] dbn[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load $port_load [all_outputs]

set_input_delay  -max $io_delay -clock clk $data_inputs
set_input_delay  -min 0.0       -clock clk $data_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0       -clock clk [all_outputs]

# rst_n is asserted at any time and its release passes through the reset
# stages. The static pins are straps with no clock relationship. Neither has
# a timed path.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_input_delay 0.0 -clock clk $static_pins
set_false_path -from [get_ports rst_n]
set_false_path -from $static_pins
