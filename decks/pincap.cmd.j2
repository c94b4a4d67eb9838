{% set p = points[0] %}{% include "levels.cmd.j2" %}alter @{{ driven }}[pwl]=[ 0 {{ in_from | exact }} {{ p.params.tstart | exact }} {{ in_from | exact }} {{ (p.params.tstart + p.params.tslew / ramp_fraction) | exact }} {{ in_to | exact }} ]
alter @cload[capacitance]={{ p.params.cload | exact }}
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_charge__{{ p.tag }} integ {{ driven }}#branch from=0 to={{ p.stop | si }}
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
