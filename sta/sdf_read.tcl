# Reads a ring's SDF back onto its cut netlist. The caller sets liberty, verilog, top and sdf, and fails on
# any Warning or Error line.

read_liberty $liberty
read_verilog $verilog
link_design $top
read_sdf $sdf
report_annotated_delay -cell -net
