# Times a ring cut at the NAND's B input round the loop, one launch edge at a time. The caller sets
# liberty, verilog, top, spef, load (the B pin's capacitance on loop_out), rise_transition and
# fall_transition at the cut, sdf (empty for none) and output (the stage cell's output pin), and fails
# on any Warning or Error line.

read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

create_clock -name virtual -period 1000000
set_case_analysis 1 [get_ports en]
set_input_delay 0 -clock virtual [get_ports loop_in]
set_output_delay 0 -clock virtual [get_ports loop_out]
set_input_transition -rise $rise_transition [get_ports loop_in]
set_input_transition -fall $fall_transition [get_ports loop_in]
set_load $load [get_ports loop_out]
report_parasitic_annotation -report_unannotated

# EACH LAUNCH EDGE AT THE CUT
foreach edge {rise fall} {
    puts "kurowire edge $edge"
    report_checks -path_delay max -${edge}_from [get_ports loop_in] -to [get_ports loop_out] -unconstrained \
        -fields {capacitance slew input_pins} -digits 6
}

# SDF
if {$sdf ne ""} {
    write_sdf -digits 6 $sdf
    puts "kurowire dcalc"
    report_dcalc -from [get_pins c1/A] -to [get_pins c1/$output] -digits 6
}
