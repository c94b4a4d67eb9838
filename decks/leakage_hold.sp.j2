* kurowire held-state supply current {{ cell }}, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
* Gear integration, because the trapezoidal rule rings on the supply current after the input
* edge by about a million times the leakage
.option method=gear
.temp {{ corner.temp }}
.param vdd={{ vdd }} tedge=1e-9 tramp=1e-10{% for source, node in inputs %} from_{{ source }}=0 level_{{ source }}=0{% endfor %}

VPWR vpwr 0 {vdd}
{% for source, node in inputs %}{{ source }} {{ node }} 0 pwl(0 {from_{{ source }}} {tedge} {from_{{ source }}} {tedge+tramp} {level_{{ source }}})
{% endfor %}XDUT {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
save vpwr#branch
{% for p in points %}
{% for source, node in inputs %}alterparam from_{{ source }}={{ (vdd - p.params[source]) | si }}
alterparam level_{{ source }}={{ p.params[source] | si }}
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
