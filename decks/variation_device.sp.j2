* kurowire one {{ model }} at W/L {{ width }}/{{ length }}, tt at 25 C
.lib "{{ model_lib }}" tt
.option scale=1e-6
.temp 25

* source and body sit at the rail and the gate source runs from the rail, so its value is |V_GS| for either type
VRAIL rail 0 {{ rail | exact }}
VDRAIN drain 0 {{ drain | exact }}
{% if nfet %}VGATE gate rail 0
{% else %}VGATE rail gate 0
{% endif %}
* a subcircuit round the device gives it an instance name of the tree's form
.subckt kw_device drain gate source body
{{ device | upper }} drain gate source body {{ model }} w={{ width }} l={{ length }}
.ends
X{{ driver }} drain gate rail rail kw_device
{% if data %}
.control
set num_threads=1
dc vgate 0 {{ span | exact }} {{ step | exact }}
let current = abs(i(vdrain))
wrdata {{ data }} current
.endc
{% endif %}.end
