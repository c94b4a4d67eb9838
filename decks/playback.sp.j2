* kurowire playback {{ wire }}, {{ forms | map(attribute="name") | join(" ") }}, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
.temp {{ corner.temp }}
.param vdd={{ vdd }} tslew=1e-10 tstart=1e-11 vbegin=0 vend={{ vdd }}

VPWR vpwr 0 {vdd}
VIN in 0 pwl(0 {vbegin} {tstart} {vbegin} {tstart+tslew/{{ ramp_fraction }}} {vend})
{% for form in forms %}
* {{ form.name }}
XDRV_{{ form.name }} {{ form.driver_ports | join(" ") }} {{ driver }}
XWIRE_{{ form.name }} drv_{{ form.name }} rcv_{{ form.name }} {{ form.subckt }}
XRCV_{{ form.name }} {{ form.receiver_ports | join(" ") }} {{ receiver }}
{% endfor %}
.control
set num_threads=1
save v(in){% for form in forms %} v(rcv_{{ form.name }}){% endfor %}
{% for p in points %}{% set edge = "rise" if p.params.rising else "fall" %}
alterparam tslew={{ p.params.tslew | si }}
alterparam tstart={{ p.params.tstart | si }}
alterparam vbegin={{ 0 if p.params.rising else vdd }}
alterparam vend={{ vdd if p.params.rising else 0 }}
reset
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
{% for form in forms %}{% set node = "v(rcv_" ~ form.name ~ ")" %}
meas tran kw_delay{{ edge }}_{{ form.name }}__{{ p.tag }} trig v(in) val={{ mid }} {{ edge }}=1 targ {{ node }} val={{ mid }} {{ edge }}=1
meas tran kw_slew{{ edge }}_{{ form.name }}__{{ p.tag }} trig {{ node }} val={{ low if p.params.rising else high }} {{ edge }}=1 targ {{ node }} val={{ high if p.params.rising else low }} {{ edge }}=1
let inside = ({{ node }} gt {{ low }}) and ({{ node }} lt {{ high }})
let kw_edge{{ edge }}_{{ form.name }}__{{ p.tag }} = mean(inside) * length(time)
print kw_edge{{ edge }}_{{ form.name }}__{{ p.tag }}
{% endfor %}
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
{% endfor %}
quit
.endc
.end
