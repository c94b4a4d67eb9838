{% set p = points[0] %}alter @vpwr[dc]={{ vdd | exact }}
alter @vin[pwl]=[ 0 0 {{ p.params.tstart | exact }} 0 {{ (p.params.tstart + p.params.ramp) | exact }} {{ vdd | exact }} {{ (p.params.tstart + p.params.half) | exact }} {{ vdd | exact }} {{ (p.params.tstart + p.params.half + p.params.ramp) | exact }} 0 ]
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_delay{{ first }}__{{ p.tag }} trig v({{ start }}) val={{ mid | exact }} {{ first }}=1 targ v({{ end }}) val={{ mid | exact }} {{ end_first }}=1
meas tran kw_delay{{ second }}__{{ p.tag }} trig v({{ start }}) val={{ mid | exact }} {{ second }}=1 targ v({{ end }}) val={{ mid | exact }} {{ end_second }}=1
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
