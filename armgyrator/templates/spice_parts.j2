{# Parts shared by the benches #}
{% macro bar(name, a, b, segment) %}
{% for k in range(segment.count) %}
x{{ name }}_{{ k }} {{ a if k == 0 else name ~ '_' ~ k }} {{ b if k == segment.count - 1 else name ~ '_' ~ (k + 1) }} 0 {{ segment.kind }} w={{ segment.w_um | um }} l={{ segment.l_um | um }} b=0
{% endfor %}
{% endmacro %}
