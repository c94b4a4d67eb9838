{% set p = points[0] %}{% set t = p.params %}{% for line in p.alters %}{{ line }}
{% endfor %}{% if preset %}alter @vpreset[pwl]=[ 0 1 {{ t.release | exact }} 1 {{ (2 * t.release) | exact }} 0 ]
{% endif %}alter @vclk[pwl]=[ 0 {{ vdd | exact }} {{ t.first | exact }} {{ vdd | exact }} {{ (t.first + t.fall_ramp) | exact }} 0 {{ t.rise | exact }} 0 {{ (t.rise + t.ramp) | exact }} {{ vdd | exact }} {{ t.fall | exact }} {{ vdd | exact }} {{ (t.fall + t.fall_ramp) | exact }} 0 ]
tran {{ (p.tmax / 4) | si }} {{ p.stop | exact }} 0 {{ p.tmax | si }}
{% for sink in sinks %}meas tran kw_rise_{{ sink }}__{{ p.tag }} when v({{ sink }})={{ (vdd / 2) | exact }} rise=1 td={{ t.rise | exact }}
meas tran kw_fall_{{ sink }}__{{ p.tag }} when v({{ sink }})={{ (vdd / 2) | exact }} fall=1 td={{ t.fall | exact }}
{% endfor %}{% for driver in drivers %}meas tran kw_low_{{ driver }}__{{ p.tag }} find v(y_{{ driver }}) at={{ t.rise | exact }}
meas tran kw_high_{{ driver }}__{{ p.tag }} find v(y_{{ driver }}) at={{ t.fall | exact }}
meas tran kw_end_{{ driver }}__{{ p.tag }} find v(y_{{ driver }}) at={{ (p.stop - p.tmax) | exact }}
{% if nominal %}meas tran kw_settlerise_{{ driver }}__{{ p.tag }} when v(y_{{ driver }})={{ (swing * vdd) | exact }} rise=1 td={{ t.rise | exact }}
meas tran kw_settlefall_{{ driver }}__{{ p.tag }} when v(y_{{ driver }})={{ ((1 - swing) * vdd) | exact }} fall=1 td={{ t.fall | exact }}
meas tran kw_sloperise_{{ driver }}__{{ p.tag }} trig v(y_{{ driver }}) val={{ (0.2 * vdd) | exact }} rise=1 td={{ t.rise | exact }} targ v(y_{{ driver }}) val={{ (0.8 * vdd) | exact }} rise=1 td={{ t.rise | exact }}
meas tran kw_slopefall_{{ driver }}__{{ p.tag }} trig v(y_{{ driver }}) val={{ (0.8 * vdd) | exact }} fall=1 td={{ t.fall | exact }} targ v(y_{{ driver }}) val={{ (0.2 * vdd) | exact }} fall=1 td={{ t.fall | exact }}
meas tran kw_inrise_{{ driver }}__{{ p.tag }} when v(a_{{ driver }})={{ (vdd / 2) | exact }} rise=1 td={{ t.rise | exact }}
meas tran kw_infall_{{ driver }}__{{ p.tag }} when v(a_{{ driver }})={{ (vdd / 2) | exact }} fall=1 td={{ t.fall | exact }}
meas tran kw_inslewrise_{{ driver }}__{{ p.tag }} trig v(a_{{ driver }}) val={{ (0.2 * vdd) | exact }} rise=1 td={{ t.rise | exact }} targ v(a_{{ driver }}) val={{ (0.8 * vdd) | exact }} rise=1 td={{ t.rise | exact }}
meas tran kw_inslewfall_{{ driver }}__{{ p.tag }} trig v(a_{{ driver }}) val={{ (0.8 * vdd) | exact }} fall=1 td={{ t.fall | exact }} targ v(a_{{ driver }}) val={{ (0.2 * vdd) | exact }} fall=1 td={{ t.fall | exact }}
{% endif %}{% endfor %}let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
