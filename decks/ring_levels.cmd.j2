{% set p = points[0] %}alter @vpwr[dc]={{ vdd | exact }}
alter @vin[pwl]=[ 0 {{ p.params.level | exact }} 1 {{ p.params.level | exact }} ]
op
{% for node in nodes %}let kw_{{ node }}__{{ p.tag }} = v({{ node }})
print kw_{{ node }}__{{ p.tag }}
{% endfor %}destroy all
