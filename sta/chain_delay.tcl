# Times a chain's path from the first stage's input to the last wire's far end, each edge at the
# first stage's input. The caller sets liberty, verilog, top, spef and input_transition, and fails on
# any Warning or Error line.

source [file join [file dirname [info script]] ports.tcl]
read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

constrain_ports $input_transition
report_parasitic_annotation -report_unannotated

# FIRST STAGE RISING, THEN FALLING
foreach edge {rise fall} {
    puts "kurowire edge $edge"
    report_checks -path_delay max -${edge}_through [get_pins $first] -through [get_pins $last] \
        -to [get_ports out] -unconstrained -fields {slew input_pins} -digits 6
}
