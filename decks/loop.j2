{% macro begin(point) %}
{% for name, value in point.params.items() %}
alterparam {{ name }} = {{ value|sp }}
{% endfor %}
reset
option temp = {{ point.temp|sp }}
{% endmacro %}
{% macro end(index, measures) %}
echo "jetty-point {{ index }}{% for name in measures %} {{ name }}=$&{{ name }}{% endfor %}"
destroy all
{% endmacro %}
