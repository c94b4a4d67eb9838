* kurowire held-state supply current {{ cell }}, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
* Gear integration, because the trapezoidal rule rings on the supply current after the input
* edge by about a million times the leakage
.option method=gear
.temp {{ corner.temp }}
.param vdd={{ vdd }} tedge=1e-9 tramp=1e-10{% for pin in inputs %} from_{{ pin | lower }}=0 level_{{ pin | lower }}=0{% endfor %}

VPWR vpwr 0 {vdd}
{% for pin in inputs %}VIN_{{ pin }} side_{{ pin | lower }} 0 pwl(0 {from_{{ pin | lower }}} {tedge} {from_{{ pin | lower }}} {tedge+tramp} {level_{{ pin | lower }}})
{% endfor %}XDUT {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
save vpwr#branch
{% for p in points %}
{% for pin in inputs %}alterparam from_{{ pin | lower }}={{ (vdd - p.params[pin]) | si }}
alterparam level_{{ pin | lower }}={{ p.params[pin] | si }}
{% endfor %}reset
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_current__{{ p.tag }} avg vpwr#branch from={{ (p.stop / 2) | si }} to={{ p.stop | si }}
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
{% endfor %}
quit
.endc
.end
