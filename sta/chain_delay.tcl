# Times a chain's path from the first stage's input to the last wire's far end, each edge at the
# first stage's input. The caller sets liberty, verilog, top, spef and input_transition, and fails on
# any Warning or Error line.

read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

create_clock -name virtual -period 1000000
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]
set_input_transition $input_transition [get_ports in]
report_parasitic_annotation -report_unannotated

# FIRST STAGE RISING, THEN FALLING
foreach edge {rise fall} {
    puts "kurowire edge $edge"
    report_checks -path_delay max -${edge}_through [get_pins $first] -through [get_pins $last] \
        -to [get_ports out] -unconstrained -fields {slew input_pins} -digits 6
}
