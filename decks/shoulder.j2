{# the output's shoulder: time and level-time spent still between its rails, up to its last movement #}
{% macro shoulder(output, low, high, share) %}
let slope = abs(deriv(v({{ output }})))
let inside = (v({{ output }}) gt {{ low|sp }}) * (v({{ output }}) lt {{ high|sp }})
let moving = (slope gt {{ share|sp }} * vecmax(slope)) * inside
let still = (1 - moving) * inside * (time lt vecmax(time * moving))
let shoulder_length = vecmax(integ(still))
let shoulder_area = vecmax(integ(still * v({{ output }})))
{% endmacro %}
