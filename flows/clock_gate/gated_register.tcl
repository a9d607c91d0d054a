# ----------------------------------------------------------------------------
# gated_register.tcl    OpenSTA checks of the clock gate on a register
# ----------------------------------------------------------------------------

# The committed library, unless LIBERTY names another
set here [file dirname [info script]]
if {[info exists env(LIBERTY)]} {
    set library $env(LIBERTY)
} else {
    set library [file join $here .. .. liberty cla_sg13g2_slow_1p08V_125C.lib]
}

# Design
read_liberty $library
read_verilog [file join $here gated_register.v]
link_design gated_register

# Constraints
create_clock -name clk -period 5 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.05 [all_inputs]
set_input_delay 1 -clock clk [get_ports {enable test d reset_n}]
set_output_delay 1 -clock clk [get_ports q]
set_load 0.005 [all_outputs]

# Setup and hold of the enable at the gate
puts "=== report_checks to gate/GATE, max"
report_checks -to [get_pins gate/GATE] -path_delay max -format full_clock_expanded -digits 4
puts "=== report_checks to gate/GATE, min"
report_checks -to [get_pins gate/GATE] -path_delay min -format full_clock_expanded -digits 4
puts "=== report_check_types"
report_check_types -clock_gating_setup -clock_gating_hold -verbose
puts "=== end"
