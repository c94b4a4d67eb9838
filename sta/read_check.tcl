# Reads one Liberty, Verilog and SPEF set and times the path through it.
# The caller sets liberty, verilog, top, spef, net and input_transition, and fails on any Warning or
# Error line.

read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

create_clock -name virtual -period 1000000
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]
set_input_transition $input_transition [get_ports in]
report_checks -path_delay max -fields {slew cap} -digits 4 -unconstrained
report_parasitic_annotation -report_unannotated
report_net -digits 6 $net
