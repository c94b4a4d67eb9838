* kurowire {{ title }}, {{ variant }} cells, {{ process }} at {{ temp }} C, every wire R at {{ temp }} C
.lib "{{ model_lib }}" {{ process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
{% if own %}* Gear integration, as in the own cells' characterisation bench
.option method=gear
{% endif %}.temp {{ temp }}

* every level is set by each run with alter, so the deck opens unpowered
VPWR vpwr 0 0
VIN {{ input }} 0 pwl(0 0 1 0)
{% for instance in instances %}X{{ instance.name }} {{ instance.ports | join(" ") }} {{ instance.cell }}
{% endfor %}{% for wire in wires %}XW{{ wire.name }} {{ wire.driver }} {{ wire.receiver }} {{ wire.subckt }}
{% endfor %}{% for cap in caps %}C{{ cap.name }} {{ cap.node }} 0 {{ cap.farads | exact }}
{% endfor %}.end
