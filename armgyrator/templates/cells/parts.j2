{# Instances shared by the cells #}
{% macro mos(name, d, g, s, b, model, size, m=1) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ size.w_um | um }} l={{ size.l_um | um }} ng={{ size.fingers }}{% if m > 1 %} m={{ m }}{% endif %}
{% endmacro %}
{% macro nmos(name, d, g, s, size, m=1) %}{{ mos(name, d, g, s, 'vss', 'sg13_lv_nmos', size, m) }}{% endmacro %}
{% macro pmos(name, d, g, s, size, bulk='vdd') %}{{ mos(name, d, g, s, bulk, 'sg13_lv_pmos', size) }}{% endmacro %}
{% macro bars(name, a, b, segment) %}
{% for k in range(segment.count) %}
X{{ name }}{{ k }} {{ a if k == 0 else name ~ 'n' ~ k }} {{ b if k == segment.count - 1 else name ~ 'n' ~ (k + 1) }} vss {{ segment.kind }} w={{ segment.w_um | um }} l={{ segment.l_um | um }} b=0
{% endfor %}
{% endmacro %}
{% macro series(name, a, b, segments) %}
{% for segment in segments %}
{{ bars(name ~ loop.index0 ~ '_', a if loop.first else name ~ 'n' ~ loop.index0, b if loop.last else name ~ 'n' ~ loop.index, segment) -}}
{% endfor %}
{% endmacro %}
{% macro plates(name, top, bottom, plate) %}
{% for k in range(plate.count) %}
X{{ name }}{{ k }} {{ top }} {{ bottom }} cap_cmim w={{ plate.w_um | um }} l={{ plate.l_um | um }}
{% endfor %}
{% endmacro %}
