* kurowire ring start, {{ stages }} stages of {{ cell }} on the wire, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
.include "{{ nand }}"
.include "{{ netlist }}"
.include "{{ wire }}"
* Gear integration, as in the own cells' characterisation bench
.option method=gear
.temp {{ temp }}

* each run sets the supply and the enable with alter; no boosted node is forced
VPWR vpwr 0 pwl(0 {{ corner.vdd | si }} 1 {{ corner.vdd | si }})
VEN en 0 pwl(0 0 1 0)
XNAND {{ nand_ports | join(" ") }} {{ enable_cell }}
{% for driver in drivers %}X{{ driver.name }} {{ driver.input }} {{ driver.output }} vpwr 0 vpwr 0 {{ cell }}
XW{{ driver.name }} {{ driver.output }} {{ driver.receiver }} wire
{% endfor %}.end
