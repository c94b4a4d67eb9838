{% set p = points[0] %}alter @va[pwl]=[ {{ wave }} ]
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_xmin__{{ p.tag }} min v(x) from={{ p.params.judged | exact }} to={{ p.stop | exact }}
meas tran kw_xmax__{{ p.tag }} max v(x) from={{ p.params.judged | exact }} to={{ p.stop | exact }}
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
