* kurowire two boost_drv in a chain, tt at 25 C
.lib "{{ model_lib }}" tt
.include "{{ netlist }}"
.option scale=1e-6
.option method=gear
.temp 25

vd vdd_d 0 {{ vdd }}
vd0 vdd_d0 0 {{ vdd }}
* the first edge leaves the preset state and is not measured
vclk a_d 0 pwl(0 {{ vdd }} 10n {{ vdd }} 20n 0 4u 0 4.01u {{ vdd }} 8u {{ vdd }} 8.01u 0)
xd a_d y_d vdd_d 0 vdd_d 0 kurowire__boost_drv
xd0 y_d y_d0 vdd_d0 0 vdd_d0 0 kurowire__boost_drv
cs y_d0 0 5f
.ic v(xd.boost_n)={{ vdd }} v(xd.boost_p)=0 v(xd0.boost_n)={{ vdd }} v(xd0.boost_p)=0
.end
