* Tank core of bpf at {{ corner.name }} and {{ vdd }} V; written by armgyrator size bpf --check for one run folder
* The vddf source, the reference current of M1's load mirror, M2's sink gate, the servo and the 50 ohm source are ideal and belong to this bench only.
.lib cornerMOSlv.lib {{ sections.mos }}
.lib cornerRES.lib {{ sections.res }}
.lib cornerCAP.lib {{ sections.cap }}
.temp {{ corner.temp }}
{% from "spice_parts.j2" import bar %}
{% macro series(name, start, end, segments) %}
{% set nodes = [start] %}
{% for segment in segments %}
{% set there = end if loop.last else name ~ 'n' ~ loop.index %}
{{ bar(name ~ 'b' ~ loop.index0, nodes[-1], there, segment) }}
{% set _ = nodes.append(there) %}
{% endfor %}
{% endmacro %}
{% macro ladder(name, start, end, lad) %}
x{{ name }}tie {{ start }} 0 0 rhigh w={{ lad.tie.w_um | um }} l={{ lad.tie.l_um | um }} b=0
{% if lad.across is none %}
{{ series(name, start, end, lad.base) }}
{% else %}
{% set top = start if not lad.base else name ~ 'top' %}
{% if lad.base %}
{{ series(name, start, top, lad.base) }}
{% endif %}
{{ bar(name ~ 'a', top, end, lad.across) }}
{% for step in lad.steps %}
{% set mos = lad.switches[loop.index0] %}
{{ bar(name ~ 's' ~ loop.index0, top, name ~ 'm' ~ loop.index0, step) }}
x{{ name }}sw{{ loop.index0 }} {{ name }}m{{ loop.index0 }} {{ name }}g{{ loop.index0 }} {{ end }} 0 sg13_lv_nmos w={{ mos.w_um | um }} l={{ mos.l_um | um }} ng={{ mos.fingers }}
v{{ name }}g{{ loop.index0 }} {{ name }}g{{ loop.index0 }} 0 0
{% endfor %}
{% endif %}
{% endmacro %}

* Gyrator
XM1 n2 out 0 0 sg13_lv_nmos w={{ g.m1.w_um | um }} l={{ g.m1.l_um | um }} ng={{ g.m1.fingers }}
XM2 vddf n3 out 0 sg13_lv_nmos w={{ g.m2.w_um | um }} l={{ g.m2.l_um | um }} ng={{ g.m2.fingers }}
{{ series('rf', 'n2', 'nfb', tank.rf) }}
{% for k in range(tank.coupling_count) %}
xcc{{ k }} nfb n3 cap_cmim w={{ tank.coupling.w_um | um }} l={{ tank.coupling.l_um | um }}
{% endfor %}

* The regulated rail at the regulator model's level, with the pass device's output resistance at RF and the low-loss decap
vdd vdd 0 {{ vdd }}
vreg reg 0 {{ rail.vddf }}
lreg reg vddf 1
rpass reg vddf {{ rail.r_ohm }}
resr vddf decap {{ rail.damping_ohm }}
cdecap decap 0 {{ rail.c_farad }}

* M1's load mirrors a diode whose reference current the Q code scales, as the DAC does, and its gate is
* bypassed to vddf so that it stays an AC ground at fc
vload vddf lsource 0
xload n2 lgate lsource lsource sg13_lv_pmos w={{ g.load.w_um | um }} l={{ g.load.l_um | um }} ng={{ g.load.fingers }}
xdiode lgate lgate vddf vddf sg13_lv_pmos w={{ diode.w_um | um }} l={{ diode.l_um | um }} ng={{ diode.fingers }}
iref lgate 0 {{ reference_a }}
{% for k in range(bypass.count) %}
xbypass{{ k }} lgate vddf cap_cmim w={{ bypass.plate.w_um | um }} l={{ bypass.plate.l_um | um }}
{% endfor %}

* M2's sink; the control block sets its gate to the sizer's current
vsink out ssource 0
xsink ssource sgate 0 0 sg13_lv_nmos w={{ g.sink.w_um | um }} l={{ g.sink.l_um | um }} ng={{ g.sink.fingers }}
vsgate sgate 0 {{ guess.vgs_sink }}

* Servo holding n2: a clamped gain behind a low-pass, driving n3 through Rb
bservo sraw 0 v = min({{ servo.high }}, max(0, {{ guess.n3 }} + {{ servo.gain }} * (v(n2) - {{ g.n2_v }})))
rservo sraw servo 1
cservo servo 0 1
xrb servo n3 0 rhigh w={{ g.rb.w_um | um }} l={{ g.rb.l_um | um }} b=0

* Source, Rx ladder and Cin
vsource source 0 dc 0 ac 0
rsource source in 1e9
{{ ladder('rx', 'in', 'rxend', tank.rx) }}
xcin rxend out cap_cmim w={{ tank.cin.w_um | um }} l={{ tank.cin.l_um | um }}
iprobe 0 out dc 0 ac 1

* Ca bank and load
{% for k in range(tank.bank.fixed_count) %}
xcfix{{ k }} out 0 cap_cmim w={{ tank.bank.fixed.w_um | um }} l={{ tank.bank.fixed.l_um | um }}
{% endfor %}
{% for unit in tank.bank.units %}
{% set i = loop.index0 %}
{% for k in range(tank.bank.counts[i]) %}
xca{{ i }}_{{ k }} out ca{{ i }} cap_cmim w={{ unit.w_um | um }} l={{ unit.l_um | um }}
{% endfor %}
xcahold{{ i }} ca{{ i }} 0 0 rhigh w={{ tank.bank.hold.w_um | um }} l={{ tank.bank.hold.l_um | um }} b=0
xcasw{{ i }} ca{{ i }} cag{{ i }} 0 0 sg13_lv_nmos w={{ tank.bank.switches[i].w_um | um }} l={{ tank.bank.switches[i].l_um | um }} ng={{ tank.bank.switches[i].fingers }}
vcag{{ i }} cag{{ i }} 0 0
{% endfor %}
cload out 0 {{ load_farad }}

* Each operating point after an alter starts with gmin stepping. Its first plain Newton pass meets a
* singular matrix at lgate on some Q codes, which the run would count as a failure.
.option noopiter

.nodeset v(n2)={{ g.n2_v }} v(out)={{ guess.out }} v(n3)={{ guess.n3 }} v(servo)={{ guess.n3 }} v(sraw)={{ guess.n3 }}

.control
set numdgt = 10
set wr_singlescale
set wr_vecnames

* Newton steps on the sink's gate towards the sizer's current of M2
let vgs_sink = {{ guess.vgs_sink }}
repeat {{ bias_steps }}
op
let vgs_sink = vgs_sink + ({{ g.i2_a }} - i(vsink)) / @n.xsink.nsg13_lv_nmos[gm]
alter vsgate dc = $&vgs_sink
end
op
let i1_op = i(vload)
let i2_op = i(vsink)
let n2_op = v(n2)
print i1_op i2_op n2_op
{% for sweep in sweeps %}

alter iref dc = {{ sweep.reference_a }}
{% for level in sweep.ca %}
alter vcag{{ loop.index0 }} dc = {{ level }}
{% endfor %}
{% for level in sweep.rx %}
alter vrxg{{ loop.index0 }} dc = {{ level }}
{% endfor %}
{% if sweep.driven %}
alter rsource = {{ source_ohm }}
alter @iprobe[acmag] = 0
alter @vsource[acmag] = 1
{% else %}
alter rsource = {{ open_ohm }}
alter @iprobe[acmag] = 1
alter @vsource[acmag] = 0
{% endif %}
ac lin {{ points }} {{ start_hz }} {{ stop_hz }}
let re_out = real(v(out))
let im_out = imag(v(out))
wrdata {{ sweep.name }}.dat re_out im_out
{% endfor %}
.endc
.end
