{% if mode == "ramp" %}alter @vpwr[pwl]=[ 0 0 {{ ramp | exact }} {{ vdd | exact }} ]
{% else %}alter @vpwr[pwl]=[ 0 {{ vdd | exact }} 1 {{ vdd | exact }} ]
{% endif %}alter @ven[pwl]=[ 0 0 {{ enable | exact }} 0 {{ (enable + edge) | exact }} {{ vdd | exact }} ]
* the power-up run starts every node at 0 with the supply, so it skips the operating point
tran {{ (tmax / 4) | si }} {{ stop | si }} 0 {{ tmax | si }}{% if mode == "ramp" %} uic{% endif %}
wrdata {{ name }} v(b)
let kw_npts__start = length(time)
print kw_npts__start
destroy all
