{% set p = points[0] %}alter @vpwr[dc]={{ vdd | exact }}
alter @vin[pwl]=[ 0 0 {{ p.params.ramp | exact }} {{ vdd | exact }} ]
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
{% for k in range(1, crossings + 1) %}meas tran kw_rise{{ k }}__{{ p.tag }} when v({{ node }})={{ mid | exact }} rise={{ k }}
meas tran kw_fall{{ k }}__{{ p.tag }} when v({{ node }})={{ mid | exact }} fall={{ k }}
{% endfor %}let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
