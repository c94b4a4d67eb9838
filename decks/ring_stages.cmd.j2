{% set p = points[0] %}{% set t0 = p.params.tstart %}{% set h = p.params.half %}{% set r = p.params.ramp %}alter @vpwr[dc]={{ vdd | exact }}
{% if lead %}* a boosted driver's operating point holds no boost, so the edge that leaves it is not the ring's and is
* not measured: the input falls, rises and falls again, and the measures start with the second edge
alter @vin[pwl]=[ 0 {{ vdd | exact }} {{ t0 | exact }} {{ vdd | exact }} {{ (t0 + r) | exact }} 0 {{ (t0 + h) | exact }} 0 {{ (t0 + h + r) | exact }} {{ vdd | exact }} {{ (t0 + 2 * h) | exact }} {{ vdd | exact }} {{ (t0 + 2 * h + r) | exact }} 0 ]
{% set after = " td=" ~ ((t0 + h) | exact) %}{% else %}alter @vin[pwl]=[ 0 0 {{ t0 | exact }} 0 {{ (t0 + r) | exact }} {{ vdd | exact }} {{ (t0 + h) | exact }} {{ vdd | exact }} {{ (t0 + h + r) | exact }} 0 ]
{% set after = "" %}{% endif %}tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
{% for stage in stages %}meas tran kw_{{ stage.name }}rise__{{ p.tag }} trig v({{ stage.input }}) val={{ mid | exact }} rise=1{{ after }} targ v({{ stage.output }}) val={{ mid | exact }} {{ stage.after_rise }}=1{{ after }}
meas tran kw_{{ stage.name }}fall__{{ p.tag }} trig v({{ stage.input }}) val={{ mid | exact }} fall=1{{ after }} targ v({{ stage.output }}) val={{ mid | exact }} {{ stage.after_fall }}=1{{ after }}
meas tran kw_{{ stage.name }}slewrise__{{ p.tag }} trig v({{ stage.output }}) val={{ low | exact }} rise=1{{ after }} targ v({{ stage.output }}) val={{ high | exact }} rise=1{{ after }}
meas tran kw_{{ stage.name }}slewfall__{{ p.tag }} trig v({{ stage.output }}) val={{ high | exact }} fall=1{{ after }} targ v({{ stage.output }}) val={{ low | exact }} fall=1{{ after }}
{% endfor %}let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
