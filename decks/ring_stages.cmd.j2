{% set p = points[0] %}alter @vpwr[dc]={{ vdd | exact }}
alter @vin[pwl]=[ 0 0 {{ p.params.tstart | exact }} 0 {{ (p.params.tstart + p.params.ramp) | exact }} {{ vdd | exact }} {{ (p.params.tstart + p.params.half) | exact }} {{ vdd | exact }} {{ (p.params.tstart + p.params.half + p.params.ramp) | exact }} 0 ]
{% if preset %}alter @vpreset[pwl]=[ 0 1 {{ (p.params.tstart / 2) | exact }} 1 {{ (p.params.tstart * 0.75) | exact }} 0 ]
{% endif %}tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
{% for stage in stages %}meas tran kw_{{ stage.name }}rise__{{ p.tag }} trig v({{ stage.input }}) val={{ mid | exact }} rise=1 targ v({{ stage.output }}) val={{ mid | exact }} {{ stage.after_rise }}=1
meas tran kw_{{ stage.name }}fall__{{ p.tag }} trig v({{ stage.input }}) val={{ mid | exact }} fall=1 targ v({{ stage.output }}) val={{ mid | exact }} {{ stage.after_fall }}=1
meas tran kw_{{ stage.name }}slewrise__{{ p.tag }} trig v({{ stage.output }}) val={{ low | exact }} rise=1 targ v({{ stage.output }}) val={{ high | exact }} rise=1
meas tran kw_{{ stage.name }}slewfall__{{ p.tag }} trig v({{ stage.output }}) val={{ high | exact }} fall=1 targ v({{ stage.output }}) val={{ low | exact }} fall=1
{% endfor %}let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
