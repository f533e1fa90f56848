* single-input bench: {{ dut.cell }} pin {{ dut.pin }} ({{ dut.state }}), {{ points|length }} points
{% import "loop.j2" as session %}
.lib {{ models }} tt
.include {{ netlist }}
.param t1={{ t1|sp }} ramp=10p t2=1n cload=1f

vpwr vpwr 0 {{ vdd|sp }}
vin dut_in 0 pwl(0 0 {t1} 0 {t1+ramp} {{ vdd|sp }} {t2} {{ vdd|sp }} {t2+ramp} 0)
x_dut {{ dut.instance }}
c_load y 0 {cload}

.control
{% for point in points %}
{{ session.begin(point) }}
tran {{ point.step|sp }} {{ point.stop|sp }} 0 {{ point.max_step|sp }}
{% for edge in point.edges %}
meas tran delay_{{ edge.out }} trig v(dut_in) val={{ input_mid|sp }} {{ edge.input }}=1 td={{ edge.start|sp }} targ v(y) val={{ edge.output_mid|sp }} {{ edge.out }}=1 td={{ edge.start|sp }}
meas tran slew_{{ edge.out }} trig v(y) val={{ edge.slew_from|sp }} {{ edge.out }}=1 td={{ edge.start|sp }} targ v(y) val={{ edge.slew_to|sp }} {{ edge.out }}=1 td={{ edge.start|sp }}
meas tran qin_{{ edge.out }} integ i(vin) from={{ edge.start|sp }} to={{ edge.end|sp }}
meas tran qsupply_{{ edge.out }} integ i(vpwr) from={{ edge.start|sp }} to={{ edge.end|sp }}
meas tran iend_{{ edge.out }} find i(vpwr) at={{ edge.end|sp }}
meas tran vend_{{ edge.out }} find v(y) at={{ edge.end|sp }}
{% endfor %}
{{ session.end(loop.index0, measures) }}
{% endfor %}
.endc
.end
