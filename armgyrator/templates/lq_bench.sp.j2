* The gyrator alone at grid point {{ point.name }}, {{ corner.name }}; written by armgyrator lq-grid for one run folder
* The loops that hold the branch currents and n2, the rail and the drive at out are ideal and belong to this bench only.
.lib cornerMOSlv.lib {{ sections.mos }}
.lib cornerRES.lib {{ sections.res }}
.lib cornerCAP.lib {{ sections.cap }}
.temp {{ corner.temp }}

{{ gyrator_subckt }}

x1 out n2 n3 vddf 0 gyrator

* Rail
vdd vdd 0 {{ vdd }} ac {{ 1 if supply else 0 }}
rrail vdd vddf {{ rail.r_ohm }}
rdamp vddf decap {{ rail.damping_ohm }}
cdecap decap 0 {{ rail.c_farad }}

* M1's load, its gate referred to vddf, and M2's sink; the control block sets both gates
vload vddf lsource 0
xload n2 lgate lsource lsource sg13_lv_pmos w={{ load.w_um | um }} l={{ load.l_um | um }} ng={{ load.fingers }}
vlgate vddf lgate {{ guess.vsg_load }}
vsink out ssource 0
xsink ssource sgate 0 0 sg13_lv_nmos w={{ sink.w_um | um }} l={{ sink.l_um | um }} ng={{ sink.fingers }}
vsgate sgate 0 {{ guess.vgs_sink }}

* Servo holding n2, driving n3 through Rb
bservo 0 servo i = v(n2) - {{ n2_v }}
cservo servo 0 1
rservo servo 0 1e12
xrb servo n3 0 rhigh w={{ rb.w_um | um }} l={{ rb.l_um | um }} b=0

{% if supply %}
* Tank around the inductor, its resistor AC-coupled so that the bias stays as it is
cload out 0 {{ tank.c_farad }}
rtank out coupled {{ 1 / tank.g_siemens }}
ccoupled coupled 0 1
{% else %}
iin 0 out dc 0 ac 1
{% endif %}

.nodeset v(n2)={{ n2_v }} v(out)={{ guess.out }} v(n3)={{ guess.n3 }} v(servo)={{ guess.n3 }}

.control
set numdgt = 8

* Newton steps on both gates towards the branch currents, from the tables' guess
let vsg_load = {{ guess.vsg_load }}
let vgs_sink = {{ guess.vgs_sink }}
repeat {{ bias_steps }}
op
let vsg_load = vsg_load + ({{ i1_a }} - i(vload)) / @n.xload.nsg13_lv_pmos[gm]
let vgs_sink = vgs_sink + ({{ i2_a }} - i(vsink)) / @n.xsink.nsg13_lv_nmos[gm]
alter vlgate dc = $&vsg_load
alter vsgate dc = $&vgs_sink
end
op
let i1_op = i(vload)
let i2_op = i(vsink)
let n2_op = v(n2)
let out_op = v(out)
let n3_op = v(n3)
let vddf_op = v(vddf)
print i1_op i2_op n2_op out_op n3_op vddf_op
ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
let re_out = real(v(out))
let im_out = imag(v(out))
print re_out im_out
.endc
.end
