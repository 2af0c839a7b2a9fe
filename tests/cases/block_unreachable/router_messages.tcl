# router message driver of tests/block_unreachable.test

source [file join $env(RB_ROOT) tech util.tcl]
source [file join $env(RB_ROOT) block helpers.tcl]

# link one inverter and give the terminals that the messages in RB_MESSAGES name
proc main {} {
    set cell_lef [file join $::env(RB_ROOT) lef rowbase.lef]
    read_views [kit_tech_lef] $cell_lef
    link_netlist [file join $::env(RB_ROOT) tests cases block one_inverter.v] $cell_lef rb_block
    puts "messages: [stopped_terminals $::env(RB_MESSAGES)]"
}

run_main "messages: "
