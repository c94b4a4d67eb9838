# A virtual clock on the ports in and out, so that the path between them is timed.

proc constrain_ports {input_transition} {
    create_clock -name virtual -period 1000000
    set_input_delay 0 -clock virtual [get_ports in]
    set_output_delay 0 -clock virtual [get_ports out]
    set_input_transition $input_transition [get_ports in]
}
