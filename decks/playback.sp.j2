* kurowire playback {{ wire }} {{ form }}, {{ corner.name }}
.lib "{{ model_lib }}" {{ corner.process }}
{% for path in includes %}.include "{{ path }}"
{% endfor %}.option scale=1e-6
.temp {{ corner.temp }}
.param vdd={{ vdd }} tslew=1e-10 tstart=1e-11 thalf=1e-9

VPWR vpwr 0 {vdd}
VIN in 0 pwl(0 0 {tstart} 0 {tstart+tslew/{{ ramp_fraction }}} {vdd} {tstart+thalf} {vdd} {tstart+thalf+tslew/{{ ramp_fraction }}} 0)
XDRV {{ driver_ports | join(" ") }} {{ driver }}
XWIRE drv_out rcv_in {{ subckt }}
XRCV {{ receiver_ports | join(" ") }} {{ receiver }}

.control
set num_threads=1
save v(in) v(rcv_in)
{% for p in points %}
alterparam tslew={{ p.params.tslew | si }}
alterparam tstart={{ p.params.tstart | si }}
alterparam thalf={{ p.params.thalf | si }}
reset
tran {{ (p.tmax / 4) | si }} {{ p.stop | si }} 0 {{ p.tmax | si }}
meas tran kw_delayrise__{{ p.tag }} trig v(in) val={{ mid }} rise=1 targ v(rcv_in) val={{ mid }} rise=1
meas tran kw_slewrise__{{ p.tag }} trig v(rcv_in) val={{ low }} rise=1 targ v(rcv_in) val={{ high }} rise=1
meas tran kw_delayfall__{{ p.tag }} trig v(in) val={{ mid }} fall=1 targ v(rcv_in) val={{ mid }} fall=1
meas tran kw_slewfall__{{ p.tag }} trig v(rcv_in) val={{ high }} fall=1 targ v(rcv_in) val={{ low }} fall=1
let kw_npts__{{ p.tag }} = length(time)
print kw_npts__{{ p.tag }}
destroy all
{% endfor %}
quit
.endc
.end
