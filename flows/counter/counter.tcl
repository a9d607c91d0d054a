# ----------------------------------------------------------------------------
# counter.tcl    OpenSTA timing and power of the mapped counter
# ----------------------------------------------------------------------------

# Run as: LIBERTY=written.lib WRITTEN_NAME=cla_sg13g2_CORNER KIT_LIBERTY=kit.lib
#         NETLIST=mapped.v sta -no_init -no_splash -exit counter.tcl
#
# KIT_LIBERTY must hold none of the written library's cells. OpenSTA maps a
# later library's cell onto the linked cell of the same name and then times
# and powers the flip-flops with the later library's tables (warnings 1110
# and 1111), so `cutoff-leakage-audit counter` passes a copy of the kit's
# Liberty without them.

proc fail {message} {
    puts "=== failed: $message"
    exit 1
}

foreach name {LIBERTY WRITTEN_NAME KIT_LIBERTY NETLIST} {
    if {![info exists env($name)]} {
        fail "counter.tcl needs the environment variable $name"
    }
}
set written_name $env(WRITTEN_NAME)

# Libraries, the written one first
read_liberty $env(LIBERTY)
read_liberty $env(KIT_LIBERTY)
puts "=== libraries"
foreach library [get_libs *] {
    puts "[get_name $library] [get_property $library filename]"
}

# Design
read_verilog $env(NETLIST)
link_design counter

# Every register from the written library
set registers [all_registers -cells]
if {[llength $registers] == 0} {
    fail "the netlist has no register"
}
puts "=== registers"
foreach register $registers {
    set cell [get_property $register liberty_cell]
    set library [get_name [get_property $cell library]]
    puts "[get_full_name $register] [get_name $cell] $library"
    if {$library ne $written_name} {
        fail "[get_full_name $register] links to $library/[get_name $cell], not to $written_name"
    }
}

# Constraints
set period 10.0
set high 4.0
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.05 [all_inputs]
set_input_delay 1.0 -clock clk [get_ports {enable reset_n}]
set_output_delay 1.0 -clock clk [get_ports {count[*]}]
set_load 0.005 [all_outputs]

# Activities of the ports
set reset_duty 0.900
set_power_activity -input_ports [get_ports enable] -activity 0.2 -duty 0.500
set_power_activity -input_ports [get_ports reset_n] -activity 0.02 -duty $reset_duty

# Duty and transitions per clock period of a register pin. The duties are
# unequal, not drawn from the counter's logic, so that a leakage state read
# swapped moves the flip-flops' leakage; the clock's duty is its waveform's,
# which OpenSTA uses on a clock pin whatever is annotated.
proc pin_activity {pin bit} {
    global period high reset_duty
    set toggles [expr {pow(0.5, $bit + 1)}]
    set q [expr {0.200 + 0.030 * $bit}]
    switch -- $pin {
        CLK     { return [list 2.0 [format %.3f [expr {$high / $period}]]] }
        RESET_B { return [list 0.02 $reset_duty] }
        D       { return [list $toggles [format %.3f [expr {0.700 - 0.030 * $bit}]]] }
        Q       { return [list $toggles [format %.3f $q]] }
        Q_N     { return [list $toggles [format %.3f [expr {1.0 - $q}]]] }
    }
    fail "no activity is set for register pin $pin"
}

# Every register pin annotated, then read back as OpenSTA uses it
set annotated {}
foreach register $registers {
    set name [get_full_name $register]
    set net [get_full_name [get_nets -of_objects [get_pins $name/Q]]]
    if {![regexp {^count\[(\d+)\]$} $net -> bit]} {
        fail "$name/Q drives $net, not a bit of count"
    }
    foreach pin [get_pins -of_objects $register] {
        set direction [get_property $pin direction]
        if {$direction ne "input" && $direction ne "output"} {
            continue
        }
        set port [get_property $pin lib_pin_name]
        lassign [pin_activity $port $bit] toggles duty
        set_power_activity -pins $pin -activity $toggles -duty $duty
        lappend annotated [list $name $bit $port $duty $pin]
    }
}
puts "=== activity"
foreach item $annotated {
    lassign $item name bit port duty pin
    lassign [get_property $pin activity] density used origin
    puts "$name $bit $port $duty $used $origin"
}

# Worst setup and hold paths
puts "=== report_checks max"
report_checks -path_delay max -format full_clock_expanded -digits 4
puts "=== report_checks min"
report_checks -path_delay min -format full_clock_expanded -digits 4

# Power of the design and of the registers
puts "=== report_power"
report_power -digits 6
puts "=== report_power registers"
report_power -instances $registers -digits 8
puts "=== end"
