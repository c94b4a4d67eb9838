* kurowire two clkbuf_4 in a chain, tt at 25 C
.lib "{{ model_lib }}" tt
.include "{{ netlist }}"
.option scale=1e-6
.temp 25

vd vdd_d 0 {{ vdd }}
vd0 vdd_d0 0 {{ vdd }}
vclk a_d 0 0
xd a_d 0 0 vdd_d vdd_d y_d sky130_fd_sc_hd__clkbuf_4
xd0 y_d 0 0 vdd_d0 vdd_d0 y_d0 sky130_fd_sc_hd__clkbuf_4
.end
