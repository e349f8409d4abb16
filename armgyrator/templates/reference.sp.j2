* Reference of vddf alone, {{ process }}; ideal in this bench only: vdd and the start-up (.nodeset)
* Written by armgyrator.reference.simulate for one run folder; the kit's .spiceinit sits beside it.
.lib cornerMOSlv.lib {{ sections.mos }}
.lib cornerRES.lib {{ sections.res }}
.temp {{ temps[0] }}
{% from "spice_parts.j2" import bar %}
{% macro mos(name, d, g, s, b, device, m) %}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device }} w={{ m.w_um | um }} l={{ m.l_um | um }} ng={{ m.fingers }}
{% endmacro %}

vdd vdd 0 {{ vdd }}

* Beta multiplier: Ma the diode, Mb of K units on Rp, the PMOS mirror Mpb (diode) and Mpa
{{ mos('ma', 'na', 'na', '0', '0', 'sg13_lv_nmos', r.ptat_unit) }}
{{ mos('mb', 'pb', 'na', 'sb', '0', 'sg13_lv_nmos', r.ptat_wide) }}
{{ bar('rp', 'sb', '0', r.ptat_bar) }}
{{ mos('mpb', 'pb', 'pb', 'vdd', 'vdd', 'sg13_lv_pmos', r.mirror) }}
{{ mos('mpa', 'na', 'pb', 'vdd', 'vdd', 'sg13_lv_pmos', r.mirror) }}

* VGS/R cell: Mc's VGS across Rc, the follower Md, the PMOS mirror Mpc (diode) and Mpc1
{{ mos('mc', 'dc', 'gc', '0', '0', 'sg13_lv_nmos', r.ctat) }}
{{ mos('md', 'pc', 'dc', 'gc', '0', 'sg13_lv_nmos', r.follower) }}
{{ bar('rc', 'gc', '0', r.ctat_bar) }}
{{ mos('mpc', 'pc', 'pc', 'vdd', 'vdd', 'sg13_lv_pmos', r.mirror) }}
{{ mos('mpc1', 'dc', 'pc', 'vdd', 'vdd', 'sg13_lv_pmos', r.mirror) }}

* Both outputs into the sum bar
{% if r.ptat_out is not none %}
{{ mos('mpo', 'ref', 'pb', 'vdd', 'vdd', 'sg13_lv_pmos', r.ptat_out) }}
{% endif %}
{% if r.ctat_out is not none %}
{{ mos('mco', 'ref', 'pc', 'vdd', 'vdd', 'sg13_lv_pmos', r.ctat_out) }}
{% endif %}
{{ bar('rs', 'ref', '0', r.sum_bar) }}

.nodeset {% for node, volts in nodeset.items() %}v({{ node }})={{ volts }} {% endfor %}

.control
set numdgt = 10
{% for temp in temps %}
{% set k = loop.index0 %}
option temp = {{ temp }}
op
let vref_{{ k }} = v(ref)
let idd_{{ k }} = -i(vdd)
let iptat_{{ k }} = @n.xmb.nsg13_lv_nmos[ids]
let ictat_{{ k }} = @n.xmd.nsg13_lv_nmos[ids]
print vref_{{ k }} idd_{{ k }} iptat_{{ k }} ictat_{{ k }}
{% endfor %}
.endc
.end
