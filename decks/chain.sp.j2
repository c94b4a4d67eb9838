* kurowire chain {{ chain }}, {{ variant }} cells, {{ process }} at {{ temp }} C, {{ note }}
.lib "{{ model_lib }}" {{ process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
.temp {{ temp }}

* every level is set by each point with alter, so the deck opens unpowered
VPWR vpwr 0 0
VIN a0 0 pwl(0 0 1 0)
{% for stage in stages %}X{{ stage.name }} {{ stage.ports | join(" ") }} {{ cell }}
{% if stage.wire %}XW{{ stage.name }} {{ stage.output }} {{ stage.next }} {{ stage.wire }}
{% endif %}{% endfor %}.end
