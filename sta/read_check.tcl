# Reads one Liberty, then each Verilog and SPEF set of the list in turn and times the path through it.
# The caller sets liberty, input_transition and sets (verilog, top, spef and net for each), and fails on
# any Warning or Error line between a set's markers.

source [file join [file dirname [info script]] ports.tcl]
read_liberty $liberty

proc check_set {verilog top spef net input_transition} {
    # a fresh link drops the parasitics of the set before, so no net keeps another file's values
    read_verilog $verilog
    link_design $top

    constrain_ports $input_transition
    read_spef $spef

    report_checks -path_delay max -fields {slew cap} -digits 4 -unconstrained
    report_parasitic_annotation -report_unannotated
    report_net -digits 6 $net
}

set index 0
foreach {verilog top spef net} $sets {
    puts "kurowire set $index begin"
    if {[catch {check_set $verilog $top $spef $net $input_transition} message]} {
        puts [expr {[string match "Error*" $message] ? $message : "Error: $message"}]
    }
    puts "kurowire set $index end"
    incr index
}
