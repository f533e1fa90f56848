* settle probe: {{ dut.cell }} pin {{ dut.pin }} ({{ dut.state }}), two chained edges, {{ points|length }} windows
{% import "loop.j2" as session %}
.lib {{ models }} tt
.include {{ netlist }}
.param ramp={{ ramp|sp }} t2=1n

vpwr vpwr 0 {{ vdd|sp }}
vin dut_in 0 pwl(0 0 {{ t1|sp }} 0 {{ (t1 + ramp)|sp }} {{ vdd|sp }} {t2} {{ vdd|sp }} {t2+ramp} 0)
x_dut {{ dut.instance }}
c_load y 0 {{ load|sp }}

.control
{% for point in points %}
{{ session.begin(point) }}
tran {{ point.step|sp }} {{ point.stop|sp }} 0 {{ point.step|sp }}
meas tran delay_second trig v(dut_in) val={{ input_mid|sp }} fall=1 targ v(y) val={{ output_mid|sp }} cross=2
{% for time in point.probes %}
meas tran supply_{{ loop.index0 }} find i(vpwr) at={{ time|sp }}
{% endfor %}
{{ session.end(loop.index0, measures) }}
{% endfor %}
.endc
.end
