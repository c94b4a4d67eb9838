{% set p = points[0] %}alter @vpwr[dc]={{ vdd | exact }}
alter @vin[pwl]=[ 0 {{ p.params.level | exact }} 1 {{ p.params.level | exact }} ]
op
let kw_far__{{ p.tag }} = v({{ end }})
print kw_far__{{ p.tag }}
destroy all
