* single-input bench: {{ dut.cell }} pin {{ dut.pin }} ({{ dut.state }}), {{ points|length }} points
{% import "loop.j2" as session %}
.lib {{ models }} tt
.include {{ netlist }}
.param t1={{ t1|sp }} ramp=10p cload=1f v0=0 v1={{ vdd|sp }}

vpwr vpwr 0 {{ vdd|sp }}
vin dut_in 0 pwl(0 {v0} {t1} {v0} {t1+ramp} {v1})
x_dut {{ dut.instance }}
c_load y 0 {cload}

.control
{% for point in points %}
{% for edge in point.edges %}
{{ session.begin(edge) }}
{% if edge.previous %}
let guess = $edge_{{ edge.out }} * {{ edge.per_slew|sp }}
{% else %}
let guess = 0
{% endif %}
let guess = (guess + {{ edge.ceiling|sp }} - abs(guess - {{ edge.ceiling|sp }})) / 2
let step = (guess + {{ edge.floor|sp }} + abs(guess - {{ edge.floor|sp }})) / 2
tran $&step {{ edge.stop|sp }} 0 $&step
meas tran delay_{{ edge.out }} trig v(dut_in) val={{ input_mid|sp }} {{ edge.input }}=1 targ v(y) val={{ edge.output_mid|sp }} {{ edge.out }}=1
meas tran slew_{{ edge.out }} trig v(y) val={{ edge.slew_from|sp }} {{ edge.out }}=1 targ v(y) val={{ edge.slew_to|sp }} {{ edge.out }}=1
{% for level in edge.levels %}
meas tran cross{{ loop.index }}_{{ edge.out }} trig v(dut_in) val={{ input_mid|sp }} {{ edge.input }}=1 targ v(y) val={{ level|sp }} {{ edge.out }}=last
{% endfor %}
meas tran qin_{{ edge.out }} integ i(vin) from={{ edge.start|sp }} to={{ edge.end|sp }}
meas tran qsupply_{{ edge.out }} integ i(vpwr) from={{ edge.start|sp }} to={{ edge.end|sp }}
meas tran iend_{{ edge.out }} find i(vpwr) at={{ edge.end|sp }}
meas tran vend_{{ edge.out }} find v(y) at={{ edge.end|sp }}
let step_{{ edge.out }} = step
{% for name in edge.measures %}
set {{ name }} = "$&{{ name }}"
{% endfor %}
set edge_{{ edge.out }} = "$&slew_{{ edge.out }}"
destroy all
{% endfor %}
echo "jetty-point {{ loop.index0 }}{% for name in measures %} {{ name }}=${{ name }}{% endfor %}"
{% endfor %}
.endc
.end
