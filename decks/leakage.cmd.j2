{% set p = points[0] %}{% include "levels.cmd.j2" %}op
let kw_power__{{ p.tag }} = -vpwr#branch * {{ vdd | exact }}
print kw_power__{{ p.tag }}
destroy all
