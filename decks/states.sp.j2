* DC operating points: {{ cell }} in {{ points|length }} input states
{% import "loop.j2" as session %}
.lib {{ models }} tt
.include {{ netlist }}
.param {% for pin in inputs %}level_{{ pin }}=0 {% endfor %}

vpwr vpwr 0 {{ vdd|sp }}
{% for pin in inputs %}
v_{{ pin }} {{ pin|lower }} 0 {level_{{ pin }}}
{% endfor %}
x_dut {{ instance }}

.control
{% for point in points %}
{{ session.begin(point) }}
op
let output = v(y)
let supply = i(vpwr)
{{ session.end(loop.index0, measures) }}
{% endfor %}
.endc
.end
