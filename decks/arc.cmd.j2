{% set p = points[0] %}{% include "levels.cmd.j2" %}alter @{{ driven }}[pwl]=[ 0 {{ in_from | exact }} {{ p.params.tstart | exact }} {{ in_from | exact }} {{ (p.params.tstart + p.params.tslew / ramp_fraction) | exact }} {{ in_to | exact }} ]
alter @cload[capacitance]={{ p.params.cload | exact }}
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_delay__{{ p.tag }} trig v({{ in_node }}) val={{ in_mid | exact }} {{ in_edge }}=1 targ v(out) val={{ out_mid | exact }} {{ out_edge }}=1
meas tran kw_slew__{{ p.tag }} trig v(out) val={{ slew_from | exact }} {{ out_edge }}=1 targ v(out) val={{ slew_to | exact }} {{ out_edge }}=1
meas tran kw_charge__{{ p.tag }} integ vpwr#branch from=0 to={{ p.stop | si }}
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
