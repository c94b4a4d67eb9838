* kurowire AC pin capacitance {{ cell }} {{ driven }}, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
.temp {{ corner.temp }}
.param vdd={{ vdd }} bias=0 cload=1e-14

VPWR vpwr 0 {vdd}
{% for source, node in inputs %}{% if source == driven %}{{ source }} {{ node }} 0 dc {bias} ac 1
{% else %}{{ source }} {{ node }} 0 {{ held[source] }}
{% endif %}{% endfor %}XDUT {{ ports | join(" ") }} {{ cell }}
CLOAD out 0 {cload}

.control
set num_threads=1
{% for p in points %}
alterparam bias={{ p.params.bias | si }}
alterparam cload={{ p.params.cload | si }}
reset
ac lin 1 {{ p.params.frequency | si }} {{ p.params.frequency | si }}
* negated, because a source's branch current flows into its plus node
let kw_cac__{{ p.tag }} = -imag({{ driven }}#branch) / (2 * pi * {{ p.params.frequency | si }})
print kw_cac__{{ p.tag }}
destroy all
{% endfor %}
quit
.endc
.end
