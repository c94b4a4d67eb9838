{% set ramp = p.params.tslew / ramp_fraction %}{% set first = p.params.tfirstramp if "tfirstramp" in p.params else ramp %}alter @{{ driven }}[pwl]=[ 0 {{ in_to | exact }} {{ p.params.tfirst | exact }} {{ in_to | exact }} {{ (p.params.tfirst + first) | exact }} {{ in_from | exact }} {{ p.params.tstart | exact }} {{ in_from | exact }} {{ (p.params.tstart + ramp) | exact }} {{ in_to | exact }} ]
alter @cload[capacitance]={{ p.params.cload | exact }}
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_settled__{{ p.tag }} find v(out) at={{ p.params.tstart | exact }}
{% include "inner.cmd.j2" %}