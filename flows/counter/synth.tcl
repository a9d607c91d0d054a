# ----------------------------------------------------------------------------
# synth.tcl    Yosys mapping of the counter onto both libraries
# ----------------------------------------------------------------------------

# Run as: LIBERTY=written.lib KIT_LIBERTY=kit.lib NETLIST=out.v yosys -c synth.tcl
set here [file dirname [info script]]
foreach name {LIBERTY KIT_LIBERTY NETLIST} {
    if {![info exists env($name)]} {
        error "synth.tcl needs the environment variable $name"
    }
}

# Generic synthesis; the logic is mapped once, by the abc call below
yosys read_verilog [file join $here counter.v]
yosys synth -top counter -noabc

# Flip-flops from the written library
yosys dfflibmap -liberty $env(LIBERTY)

# Logic from the kit; the flip-flops are mapped already, so ABC sees logic
# alone and its sequential steps (scorr, dretime) only warn
yosys abc -liberty $env(KIT_LIBERTY) \
    -script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}

# Netlist
yosys opt_clean -purge
yosys stat
yosys write_verilog -noattr $env(NETLIST)
