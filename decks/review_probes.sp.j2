* two-input bench: {{ cell }}, every input on its own ramp, {{ points|length }} points
{% import "loop.j2" as session %}
.lib {{ models }} tt
.include {{ netlist }}
.param ramp=10p cload=1f{% for pin in inputs %} initial_{{ pin|lower }}=0 final_{{ pin|lower }}=0 start_{{ pin|lower }}=100p{% endfor %}


vpwr vpwr 0 {{ vdd|sp }}
{% for pin in inputs %}
v_{{ pin|lower }} in_{{ pin|lower }} 0 pwl(0 {initial_{{ pin|lower }}} {start_{{ pin|lower }}} {initial_{{ pin|lower }}} {start_{{ pin|lower }}+ramp} {final_{{ pin|lower }}})
{% endfor %}
x_dut {{ instance }}
c_load y 0 {cload}

.control
{% for point in points %}
{{ session.begin(point) }}
tran {{ point.step|sp }} {{ point.stop|sp }} 0 {{ point.step|sp }}
meas tran output_time when v(y)={{ point.output_mid|sp }} {{ point.out }}=LAST
meas tran transition trig v(y) val={{ point.slew_from|sp }} {{ point.out }}=LAST targ v(y) val={{ point.slew_to|sp }} {{ point.out }}=LAST
meas tran final find v(y) at={{ point.end|sp }}
{{ session.end(loop.index0, measures) }}
{% endfor %}
.endc
.end
