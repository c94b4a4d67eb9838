* kurowire arc {{ cell }} {{ related_pin }} to {{ output }}, output {{ out_edge }}, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
.temp {{ corner.temp }}
.param vdd={{ vdd }} tslew=1e-10 cload=1e-15 tstart=1e-11

VPWR vpwr 0 {vdd}
VIN in 0 pwl(0 {{ in_from }} {tstart} {{ in_from }} {tstart+tslew/{{ ramp_fraction }}} {{ in_to }})
{% for node, level in side_inputs.items() %}VSIDE_{{ node }} {{ node }} 0 {{ level }}
{% endfor %}XDUT {{ ports | join(" ") }} {{ cell }}
CLOAD out 0 {cload}

.control
set num_threads=1
save v(in) v(out) vpwr#branch
{% for p in points %}
alterparam tslew={{ p.params.tslew | si }}
alterparam cload={{ p.params.cload | si }}
alterparam tstart={{ p.params.tstart | si }}
reset
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_delay__{{ p.tag }} trig v(in) val={{ in_mid }} {{ in_edge }}=1 targ v(out) val={{ out_mid }} {{ out_edge }}=1
meas tran kw_slew__{{ p.tag }} trig v(out) val={{ slew_from }} {{ out_edge }}=1 targ v(out) val={{ slew_to }} {{ out_edge }}=1
meas tran kw_charge__{{ p.tag }} integ vpwr#branch from=0 to={{ p.stop | si }}
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
{% endfor %}
quit
.endc
.end
