read_liberty $liberty
read_verilog $verilog
link_design htree
read_spef $spef
report_parasitic_annotation -report_unannotated
report_net -digits 6 h_d
report_net -digits 6 h_d0
