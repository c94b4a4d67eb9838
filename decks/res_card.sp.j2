* kurowire sheet resistance of {{ card }} at {{ temp }} C
.lib "{{ model_lib }}" tt
.option scale=1e-6
{% if tnom is defined -%}
.option tnom={{ tnom }}
{% endif -%}
.temp {{ temp }}
VTEST a 0 1
RCARD a 0 {{ card }} w={{ width }} l={{ length }}

.control
set num_threads=1
op
let kw_ohms__{{ points[0].tag }} = -1 / vtest#branch
print kw_ohms__{{ points[0].tag }}
quit
.endc
.end
