* fanout bench: {{ dut.cell }} pin {{ dut.pin }} ({{ dut.state }}) driving {{ copies }} copies
{% import "loop.j2" as session %}
.lib {{ models }} tt
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
{% if not plain %}
.param cextra=0
{% endif %}

vpwr vpwr 0 {{ vdd|sp }}
vsrc src 0 pwl(0 0 {{ t1|sp }} 0 {{ (t1 + source_ramp)|sp }} {{ vdd|sp }} {{ t2|sp }} {{ vdd|sp }} {{ (t2 + source_ramp)|sp }} 0)

* source, inv_1, inv_k, then the device under test
x_stage1 {{ stage1 }}
x_stage2 {{ stage2 }}
x_dut {{ dut.instance }}

* copies of the device under test on the same pin and side state
vsense y y_sense 0
{% for copy in load_copies %}
x_copy{{ loop.index }} {{ copy }}
{% endfor %}
c_extra y 0 {cextra}
c_fixed z 0 {{ fixed_load|sp }}

{% if plain %}
* one point as a plain deck, outside the looped session
.temp {{ points[0].temp|sp }}
.param cextra={{ points[0].params.cextra|sp }}
.tran {{ step|sp }} {{ stop|sp }} 0 {{ max_step|sp }}
{% for edge in edges %}
.meas tran d_{{ edge.out }} trig v(dut_in) val={{ input_mid|sp }} {{ edge.input }}=1 td={{ edge.start|sp }} targ v(y) val={{ edge.output_mid|sp }} {{ edge.out }}=1 td={{ edge.start|sp }}
.meas tran q_{{ edge.out }} integ i(vsense) from={{ edge.start|sp }} to={{ edge.end|sp }}
{% endfor %}
{% else %}
.control
{% for point in points %}
{{ session.begin(point) }}
tran {{ step|sp }} {{ stop|sp }} 0 {{ max_step|sp }}
{% for edge in edges %}
meas tran d_{{ edge.out }} trig v(dut_in) val={{ input_mid|sp }} {{ edge.input }}=1 td={{ edge.start|sp }} targ v(y) val={{ edge.output_mid|sp }} {{ edge.out }}=1 td={{ edge.start|sp }}
meas tran q_{{ edge.out }} integ i(vsense) from={{ edge.start|sp }} to={{ edge.end|sp }}
{% endfor %}
{{ session.end(loop.index0, measures) }}
{% endfor %}
.endc
{% endif %}
.end
