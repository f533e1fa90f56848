{# where the select node stops the old path and starts the new one, and the output's level at each #}
{% macro changeover(trigger, mid, edge, node, output, stop, start, dot="") %}
{{ dot }}meas tran select_stop trig {{ trigger }} val={{ mid|sp }} {{ edge }}=1 targ v({{ node }}) val={{ stop|sp }} cross=last
{{ dot }}meas tran select_start trig {{ trigger }} val={{ mid|sp }} {{ edge }}=1 targ v({{ node }}) val={{ start|sp }} cross=last
{{ dot }}meas tran stop_level find v({{ output }}) when v({{ node }})={{ stop|sp }} cross=last
{{ dot }}meas tran start_level find v({{ output }}) when v({{ node }})={{ start|sp }} cross=last
{% endmacro %}
