* sg13_lv_nmos and sg13_lv_pmos over VGS, VDS and VSB at corner {{ corner.name }}
* Written by armgyrator tables for one run folder; the kit's .spiceinit sits beside it.
.lib cornerMOSlv.lib {{ sections.mos }}
.lib cornerRES.lib {{ sections.res }}
.lib cornerCAP.lib {{ sections.cap }}
.temp {{ corner.temp }}

* Bias, magnitudes for the nmos and mirrored for the pmos
vg g 0 0
egp gp 0 g 0 -1
vdn dn 0 {{ grid.vds[0] }}
vdp dp 0 {{ -grid.vds[0] }}
vbn bn 0 0
vbp bp 0 0

{% for device in devices %}
{% for l in grid.l_um %}
{% set index = loop.index0 %}
{% for count, width in counts %}
{{ device.instance(index, count) }} {{ device.drain }} {{ device.gate }} 0 {{ device.bulk }} {{ device.name }} w={{ width }}u l={{ l }}u ng={{ count }}
{% endfor %}
{% endfor %}
{% endfor %}

.control
{% for device in devices %}
{% for l in grid.l_um %}
{% set index = loop.index0 %}
{% for count, width in counts %}
save {{ device.vectors(index, count) | join(' ') }}
{% endfor %}
{% endfor %}
{% endfor %}
set wr_singlescale
set wr_vecnames
{% for vsb in grid.vsb %}
{% set b = loop.index0 %}
alter vbn dc = {{ -vsb }}
alter vbp dc = {{ vsb }}
{% for vds in grid.vds %}
{% set d = loop.index0 %}
alter vdn dc = {{ vds }}
alter vdp dc = {{ -vds }}
dc vg {{ grid.vgs_start }} {{ grid.vgs_stop }} {{ grid.vgs_step }}
{% for device in devices %}
{% for l in grid.l_um %}
{% set index = loop.index0 %}
{% for count, width in counts %}
wrdata {{ device.file(index, count, b, d) }} {{ device.vectors(index, count) | join(' ') }}
{% endfor %}
{% endfor %}
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
