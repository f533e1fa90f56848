* shoulder check: hand-made falling outputs, one waiting at a level and one falling straight
{% from "shoulder.j2" import shoulder %}
.param first=1.08 second=0.36
vy y 0 pwl(0 {{ vdd|sp }} 1n {{ vdd|sp }} 1.2n {first} 1.4n {second} 1.5n 0 3n 0)
ry y 0 1k
.control
{% for point in points %}
alterparam first = {{ point.first|sp }}
alterparam second = {{ point.second|sp }}
reset
tran 1p 3n 0 1p
{{ shoulder("y", low, high, share) }}
echo "jetty-point {{ loop.index0 }} shoulder_length=$&shoulder_length shoulder_area=$&shoulder_area"
destroy all
{% endfor %}
.endc
.end
