* fanout bench: {{ dut.cell }} pin {{ dut.pin }} ({{ dut.state }}), {{ benches|map(attribute="label")|join(", ") }}
{% import "loop.j2" as session %}
.lib {{ models }} tt
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
{% for name in partials %}
.param cextra_{{ name }}={{ (points[0].params["cextra_" ~ name] if plain else 0)|sp }}
{% endfor %}

vpwr vpwr 0 {{ vdd|sp }}
{% for edge in edges %}
vsrc_{{ edge.input }} src_{{ edge.input }} 0 pwl(0 {{ edge.v0|sp }} {{ t1|sp }} {{ edge.v0|sp }} {{ (t1 + source_ramp)|sp }} {{ edge.v1|sp }})
{% endfor %}

{% for bench in benches %}
* {{ bench.label }}: source, inv_1, inv_k, the device under test and its copies
x_stage1_{{ bench.name }} {{ bench.stage1 }}
x_stage2_{{ bench.name }} {{ bench.stage2 }}
x_dut_{{ bench.name }} {{ bench.dut }}
vsense_{{ bench.name }} y_{{ bench.name }} ysense_{{ bench.name }} 0
{% for copy in bench.copies %}
x_copy{{ loop.index }}_{{ bench.name }} {{ copy }}
{% endfor %}
{% if bench.partial %}
c_extra_{{ bench.name }} y_{{ bench.name }} 0 {cextra_{{ bench.fanout }}}
{% endif %}
c_fixed_{{ bench.name }} z_{{ bench.name }} 0 {{ fixed_load|sp }}

{% endfor %}
{% if plain %}
* one point as a plain deck, outside the looped session
.temp {{ points[0].temp|sp }}
.tran {{ step|sp }} {{ stop|sp }} 0 {{ step|sp }}
{% for bench in benches %}
.meas tran d_{{ bench.out }}_{{ bench.fanout }} trig v(dut_in_{{ bench.name }}) val={{ input_mid|sp }} {{ bench.input }}=1 targ v(y_{{ bench.name }}) val={{ bench.output_mid|sp }} {{ bench.out }}=1
.meas tran q_{{ bench.out }}_{{ bench.fanout }} integ i(vsense_{{ bench.name }}) from={{ t1|sp }} to={{ stop|sp }}
{% endfor %}
{% else %}
.control
{% for point in points %}
{{ session.begin(point) }}
tran {{ step|sp }} {{ stop|sp }} 0 {{ step|sp }}
{% for bench in benches %}
meas tran d_{{ bench.out }}_{{ bench.fanout }} trig v(dut_in_{{ bench.name }}) val={{ input_mid|sp }} {{ bench.input }}=1 targ v(y_{{ bench.name }}) val={{ bench.output_mid|sp }} {{ bench.out }}=1
meas tran q_{{ bench.out }}_{{ bench.fanout }} integ i(vsense_{{ bench.name }}) from={{ t1|sp }} to={{ stop|sp }}
{% endfor %}
{{ session.end(loop.index0, measures) }}
{% endfor %}
.endc
{% endif %}
.end
