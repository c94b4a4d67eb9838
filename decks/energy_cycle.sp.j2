* kurowire energy cycle {{ cell }}, {{ corner.name }}: two cycles of A from A low, each level held {{ cycle.hold | si }} s
.lib "{{ model_lib }}" {{ corner.process }}
.include "{{ netlist }}"
.option scale=1e-6
* Gear integration, as in the characterisation bench
.option method=gear
.temp {{ temp }}
VPWR vpwr 0 {{ corner.vdd | exact }}
VA a 0 pwl(0 0{% for edge in cycle.edges %} {{ edge | exact }} {{ (corner.vdd if loop.index0 % 2 else 0) | exact }} {{ (edge + cycle.ramp) | exact }} {{ (0 if loop.index0 % 2 else corner.vdd) | exact }}{% endfor %})
XDUT a x vpwr 0 vpwr 0 {{ cell }}
CLOAD x 0 {{ load | exact }}
* A low from the start with V_BOOST_N boosted and V_BOOST_P at ground: the operating point holds these two
* nodes and settles the rest, as signoff starts the cell
.ic {% for node, level in start %}v(xdut.{{ node }})={{ level | exact }} {% endfor %}
.control
set num_threads=1
save v(a) v(x) vpwr#branch{% for node in watched %} v(xdut.{{ node }}){% endfor %}

tran {{ (cycle.tmax / 4) | si }} {{ cycle.stop | exact }} 0 {{ cycle.tmax | si }}
* the first cycle starts from signoff's start state, the second from the state the first leaves
meas tran kw_charge_first__cycle integ vpwr#branch from={{ cycle.edges[0] | exact }} to={{ cycle.edges[2] | exact }}
meas tran kw_charge__cycle integ vpwr#branch from={{ cycle.edges[2] | exact }} to={{ cycle.stop | exact }}
* the second cycle's held levels, each read over the last tenth of its hold
meas tran kw_current_high__cycle avg vpwr#branch from={{ (cycle.edges[3] - cycle.hold / 10) | exact }} to={{ cycle.edges[3] | exact }}
meas tran kw_current_low__cycle avg vpwr#branch from={{ (cycle.stop - cycle.hold / 10) | exact }} to={{ cycle.stop | exact }}
* settling after each edge: X and in_bar entering their band
{% for edge in cycle.edges %}{% set rising = loop.index0 % 2 == 0 %}meas tran kw_x_{{ loop.index0 }}__cycle when v(x)={{ (corner.vdd - band if rising else band) | exact }} {{ "rise" if rising else "fall" }}=1 td={{ edge | exact }}
meas tran kw_inbar_{{ loop.index0 }}__cycle when v(xdut.in_bar)={{ (band if rising else corner.vdd - band) | exact }} {{ "fall" if rising else "rise" }}=1 td={{ edge | exact }}
{% endfor %}* the boosted nodes over the last quarter of each hold of the second cycle
{% for node in boosted %}{% for level, end in (("high", cycle.edges[3]), ("low", cycle.stop - cycle.tmax)) %}meas tran kw_{{ node }}_{{ level }}_a__cycle find v(xdut.{{ node }}) at={{ (end - cycle.hold / 4) | exact }}
meas tran kw_{{ node }}_{{ level }}_b__cycle find v(xdut.{{ node }}) at={{ end | exact }}
{% endfor %}{% endfor %}let kw_npts__cycle = length(time)
print kw_npts__cycle
quit
.endc
.end
