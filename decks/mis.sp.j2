* MIS bench: {{ dut.cell }} {{ arc.first }} {{ arc.first_edge }} and {{ arc.second }} {{ arc.second_edge }}, {{ points|length }} points
{% from "shoulder.j2" import shoulder %}
{% from "select.j2" import changeover %}
.lib {{ models }} tt
.include {{ netlist }}
{% for name, value in initial.items() %}
.param {{ name }}={{ value|sp }}
{% endfor %}

vpwr vpwr 0 {{ vdd|sp }}
v_first in_first 0 pwl(0 {first_from} {first_time-ramp/2} {first_from} {first_time+ramp/2} {first_to})
v_second in_second 0 pwl(0 {second_from} {second_time-ramp/2} {second_from} {second_time+ramp/2} {second_to})
{% for pin in sides %}
v_side_{{ pin }} side_{{ pin }} 0 {side_{{ pin }}}
{% endfor %}
x_dut {{ dut.instance }}
c_load y 0 {cload}

{% macro record(prefix, trigger, stop, dot="") %}
{{ dot }}meas tran {{ prefix }}delay trig v(in_{{ trigger.role }}) val={{ input_mid|sp }} {{ trigger.input }}=1 targ v(y) val={{ output_mid|sp }} {{ out }}=last
{{ dot }}meas tran {{ prefix }}transition trig v(y) val={{ slew_from|sp }} {{ out }}=last targ v(y) val={{ slew_to|sp }} {{ out }}=last
{{ dot }}meas tran {{ prefix }}to_last trig v(y) val={{ output_mid|sp }} {{ out }}=last targ v(y) val={{ slew_to|sp }} {{ out }}=last
{{ dot }}meas tran {{ prefix }}start find v(y) at={{ probe|sp }}
{{ dot }}meas tran {{ prefix }}end find v(y) at={{ stop }}
{% for level in tenths %}
{{ dot }}meas tran {{ prefix }}cross{{ loop.index }} trig v(in_{{ trigger.role }}) val={{ input_mid|sp }} {{ trigger.input }}=1 targ v(y) val={{ level|sp }} {{ out }}=last
{% endfor %}
{% endmacro %}
{% if plain %}
* one transient of one point as a plain deck, outside the looped session
.temp {{ points[0].temp|sp }}
.tran {{ step }} {{ finish }} 0 {{ step }}
{% if run == "both" %}
.meas tran skew trig v(in_first) val={{ input_mid|sp }} {{ first.input }}=1 targ v(in_second) val={{ input_mid|sp }} {{ second.input }}=1
{{ record("mis_", first, stop, ".") }}
{% if select %}
{{ changeover("v(in_first)", input_mid, first.input, select.node, "y", select.stop, select.start, ".") }}
{% endif %}
{% else %}
{{ record(run ~ "_", first if run == "first" else second, stop, ".") }}
{% endif %}
{% else %}
.control
{% for point in points %}
* point {{ loop.index0 }}: {{ point.label }}
unset {{ carried|join(" ") }}
{% for name, value in point.common.items() %}
alterparam {{ name }} = {{ value|sp }}
{% endfor %}

{# coarse pass of the first input alone, for the expected output edge #}
{% for name, value in point.first.items() %}
alterparam {{ name }} = {{ value|sp }}
{% endfor %}
reset
option temp = {{ point.temp|sp }}
tran {{ coarse_step|sp }} {{ point.finish|sp }} 0 {{ coarse_step|sp }}
meas tran coarse trig v(y) val={{ slew_from|sp }} {{ out }}=last targ v(y) val={{ slew_to|sp }} {{ out }}=last
set coarse = "$&coarse"
destroy all
let guess = $coarse * {{ point.per_slew|sp }}
let guess = (guess + {{ point.ceiling|sp }} - abs(guess - {{ point.ceiling|sp }})) / 2
let step = (guess + {{ point.floor|sp }} + abs(guess - {{ point.floor|sp }})) / 2
set step = "$&step"

{% for role in ("first", "second") %}
{% for name, value in point[role].items() %}
alterparam {{ name }} = {{ value|sp }}
{% endfor %}
reset
option temp = {{ point.temp|sp }}
tran $step {{ point.finish|sp }} 0 $step
{{ record(role ~ "_", first if role == "first" else second, point.stop|sp) }}
{% for kind in edge_figures %}
set {{ role }}_{{ kind }} = "$&{{ role }}_{{ kind }}"
{% endfor %}
destroy all

{% endfor %}
{# both inputs, the later one placed so that the arrival or input skew is the asked one #}
{% if point.by_arrival %}
let place = {{ point.lead|sp }} + $first_delay - $second_delay
{% else %}
let place = {{ point.lead|sp }}
{% endif %}
let first_time = {{ point.cross|sp }} + (abs(place) - place) / 2
let second_time = {{ point.cross|sp }} + (abs(place) + place) / 2
let stop = {{ point.stop|sp }} + abs(place)
set stop = "$&stop"
let finish = $stop + {{ tail|sp }}
set finish = "$&finish"
{% for name, value in point.both.items() %}
alterparam {{ name }} = {{ value|sp }}
{% endfor %}
alterparam first_time = $&first_time
alterparam second_time = $&second_time
reset
option temp = {{ point.temp|sp }}
tran $step $finish 0 $step
meas tran skew trig v(in_first) val={{ input_mid|sp }} {{ first.input }}=1 targ v(in_second) val={{ input_mid|sp }} {{ second.input }}=1
{{ record("mis_", first, "$stop") }}
{% if select %}
{{ changeover("v(in_first)", input_mid, first.input, select.node, "y", select.stop, select.start) }}
{% endif %}
{{ shoulder("y", still_low, still_high, still_share) }}
echo "jetty-point {{ loop.index0 }}{% for name in measures %} {{ name }}={{ '$' if name in carried else '$&' }}{{ name }}{% endfor %}"
destroy all

{% endfor %}
.endc
{% endif %}
.end
