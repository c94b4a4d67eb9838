* kurowire delay spread stage {{ cell }}, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
.include "{{ netlist }}"
.include "{{ wire }}"
.temp {{ temp }}
VPWR vpwr 0 {{ corner.vdd | si }}
VA in 0 pwl(0 {{ corner.vdd | si }} 1 {{ corner.vdd | si }})
* a driver of the same kind shapes the input edge
XSHAPE in a vpwr 0 vpwr 0 {{ cell }}
XDUT a x vpwr 0 vpwr 0 {{ cell }}
XWIRE x rcv wire
XRCV rcv open vpwr 0 vpwr 0 {{ cell }}
{% if preset %}
* every bench starts the cells from their preset state, because a boosted node has no DC level
.ic {{ preset }}
{% endif %}
.end
