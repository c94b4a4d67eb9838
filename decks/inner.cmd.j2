{% for node, rest in p.inner_rest.items() %}meas tran kw_inner_{{ node }}__{{ p.tag }} find v(xdut.{{ node }}) at={{ p.params.tstart | exact }}
meas tran kw_innerat_{{ node }}__{{ p.tag }} when v(xdut.{{ node }})={{ p.inner_level[node] | exact }} td={{ p.params.tfirst | exact }} {{ "rise" if rest > 0 else "fall" }}=1
{% endfor %}
