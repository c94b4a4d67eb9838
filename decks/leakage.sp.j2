* kurowire leakage {{ cell }}, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
.temp {{ corner.temp }}
.param vdd={{ vdd }}{% for pin in inputs %} level_{{ pin | lower }}=0{% endfor %}

VPWR vpwr 0 {vdd}
{% for pin in inputs %}VIN_{{ pin }} side_{{ pin | lower }} 0 {level_{{ pin | lower }}}
{% endfor %}XDUT {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
{% for p in points %}
{% for pin in inputs %}alterparam level_{{ pin | lower }}={{ p.params[pin] | si }}
{% endfor %}reset
op
let kw_power__{{ p.tag }} = -vpwr#branch * {{ vdd }}
print kw_power__{{ p.tag }}
destroy all
{% endfor %}
quit
.endc
.end
