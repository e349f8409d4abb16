* {{ device }} switches at VDS = 0 and VSB = 0, corner {{ corner.name }}
* Written by armgyrator.switches for one run folder; the kit's .spiceinit sits beside it.
.lib cornerMOSlv.lib {{ sections.mos }}
.temp {{ corner.temp }}

vg g 0 0
vd d 0 0
vb b 0 0
{% for instance, count in devices %}
{{ instance }} d g 0 b {{ device }} w={{ count * finger_um }}u l={{ l_um }}u ng={{ count }}
{% endfor %}

.control
set numdgt = 10
{% for volts, vectors in levels %}
alter vg dc = {{ volts }}
op
{% for name, instance, output in vectors %}
let {{ name }} = @n.{{ instance }}.n{{ device }}[{{ output }}]
{% endfor %}
print {{ vectors | map(attribute="0") | join(" ") }}
{% endfor %}
.endc
.end
