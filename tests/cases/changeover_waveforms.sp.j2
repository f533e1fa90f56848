* changeover check: hand-made falling outputs with a select node rising from 1.2 ns to 1.6 ns
{% from "select.j2" import changeover %}
.param v1=1.08 v2=1.04 t3=1.5n
vin in 0 pwl(0 0 0.9n 0 1.1n {{ vdd|sp }})
vsel sel 0 pwl(0 0 1.2n 0 1.6n {{ vdd|sp }})
vy y 0 pwl(0 {{ vdd|sp }} 1n {{ vdd|sp }} 1.24n {v1} 1.4n {v2} {t3} 0 3n 0)
rin in 0 1k
rsel sel 0 1k
ry y 0 1k
.control
{% for point in points %}
alterparam v1 = {{ point.v1|sp }}
alterparam v2 = {{ point.v2|sp }}
alterparam t3 = {{ point.t3|sp }}
reset
tran 1p 3n 0 1p
{{ changeover("v(in)", mid, "rise", "sel", "y", stop, start) }}
meas tran delay trig v(in) val={{ mid|sp }} rise=1 targ v(y) val={{ mid|sp }} fall=last
meas tran transition trig v(y) val={{ slew_from|sp }} fall=last targ v(y) val={{ slew_to|sp }} fall=last
meas tran to_last trig v(y) val={{ mid|sp }} fall=last targ v(y) val={{ slew_to|sp }} fall=last
echo "jetty-point {{ loop.index0 }}{% for name in measures %} {{ name }}=$&{{ name }}{% endfor %}"
destroy all
{% endfor %}
.endc
.end
