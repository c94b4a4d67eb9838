* kurowire bench {{ cell }}, {{ variant }} netlist, {{ process }} at {{ temp }} C
.lib "{{ model_lib }}" {{ process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
{% if own %}* Gear integration, because the trapezoidal rule rings on an input's current at 0.4 V and the pin's charge
* over a slow edge moved by up to 40% with the time step
.option method=gear
{% endif %}.temp {{ temp }}

* every level is set by each point with alter, so the deck opens unpowered
VPWR vpwr 0 0
{% for source, node in inputs %}{{ source }} {{ node }} 0 pwl(0 0 1 0)
{% endfor %}XDUT {{ ports | join(" ") }} {{ cell }}
CLOAD out 0 1e-15
{% if preset %}
* each dynamic node starts at its power-up level, held by a switch that every point releases before
* its first input edge; roff keeps the released switch's current under a femtoampere
VPRESET preset 0 pwl(0 1 1 1)
{% for node, rail in preset %}SPRESET_{{ node }} {{ rail }} xdut.{{ node }} preset 0 kw_preset
{% endfor %}.model kw_preset sw vt=0.5 ron=1 roff=1e15
{% endif %}{% if control %}
.control
set num_threads=1
save {{ saved | join(" ") }}
stop after {{ points_cap }}
{{ control }}quit
.endc
{% endif %}.end
