read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

# UNITS AND PORTS
set_cmd_units -time ns -capacitance pF
set_input_delay 0 [get_ports clk]
set_input_transition $input_transition [get_ports clk]
set_load $sink_load [get_ports $sinks]
report_parasitic_annotation -report_unannotated

# EVERY SINK AND EDGE
foreach sink $sinks {
    foreach edge $edges {
        puts "kurowire path $sink $edge"
        report_checks -path_delay max -${edge}_to [get_ports $sink] -unconstrained -format full \
            -fields {capacitance slew input_pin} -digits 6
    }
}
puts "kurowire end"
