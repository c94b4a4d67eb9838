* kurowire htree {{ tree }}, {{ cell }} at {{ corner.name }}, {{ levels }} levels on {{ side_mm }} mm, every wire R at {{ temp }} C
.lib "{{ model_lib }}" {{ corner.process }}
.include "{{ netlist }}"
.option scale=1e-6
{% if own %}* Gear integration, as in the own cells' characterisation bench
.option method=gear
{% endif %}.temp {{ temp }}

VCLK a_d 0 pwl(0 0 1 0)
{% for line in lines %}{{ line }}
{% endfor %}{% if preset %}
* each boosted node starts at its power-up level, held by a switch to its own driver's rail that every run
* releases before the first clock edge
VPRESET preset 0 pwl(0 1 1 1)
{% for name, node, rail in preset %}SPRESET_{{ name }} {{ rail }} {{ node }} preset 0 kw_preset
{% endfor %}.model kw_preset sw vt=0.5 ron=1 roff=1e15
{% endif %}.end
