{% set p = points[0] %}{% include "levels.cmd.j2" %}{% include "release.cmd.j2" %}{% for source, start, end, ramp in switched %}alter @{{ source }}[pwl]=[ 0 {{ start | exact }} {{ p.params.tfirst | exact }} {{ start | exact }} {{ (p.params.tfirst + ramp) | exact }} {{ end | exact }} ]
{% endfor %}alter @cload[capacitance]={{ p.params.cload | exact }}
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_settled__{{ p.tag }} find v(out) at={{ p.params.tstart | exact }}
meas tran kw_held__{{ p.tag }} find v(out) at={{ (p.stop - p.tmax) | si }}
{% include "inner.cmd.j2" %}meas tran kw_current__{{ p.tag }} avg vpwr#branch from={{ p.params.tstart | exact }} to={{ p.stop | si }}
let kw_power__{{ p.tag }} = -kw_current__{{ p.tag }} * {{ vdd | exact }}
print kw_power__{{ p.tag }}
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
