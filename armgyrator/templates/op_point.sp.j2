* {{ device }} of the tables' geometry at one bias point, corner {{ corner.name }}
* Written by armgyrator tables --check for one run folder; the kit's .spiceinit sits beside it.
.lib cornerMOSlv.lib {{ sections.mos }}
.lib cornerRES.lib {{ sections.res }}
.lib cornerCAP.lib {{ sections.cap }}
.temp {{ corner.temp }}

vg g 0 {{ sign * point.vgs }}
vd d 0 {{ sign * point.vds }}
vb b 0 {{ -sign * point.vsb }}
x1 d g 0 b {{ device }} w={{ width_um }}u l={{ point.l_um }}u ng={{ fingers }}

.control
set numdgt = 10
op
let id = abs(@n.x1.n{{ device }}[ids])
let gm = @n.x1.n{{ device }}[gm]
let gds = @n.x1.n{{ device }}[gds]
let cgs = @n.x1.n{{ device }}[cgs] + @n.x1.n{{ device }}[cgsol]
let cgd = @n.x1.n{{ device }}[cgd] + @n.x1.n{{ device }}[cgdol]
let gmb = @n.x1.n{{ device }}[gmb]
let vth = abs(@n.x1.n{{ device }}[vth])
let cgb = @n.x1.n{{ device }}[cgb]
let cdb = @n.x1.n{{ device }}[cdb] + @n.x1.n{{ device }}[cjd]
let csb = @n.x1.n{{ device }}[csb] + @n.x1.n{{ device }}[cjs]
let cdg = @n.x1.n{{ device }}[cdg] + @n.x1.n{{ device }}[cgdol]
let cds = @n.x1.n{{ device }}[cds]
let csg = @n.x1.n{{ device }}[csg] + @n.x1.n{{ device }}[cgsol]
let csd = @n.x1.n{{ device }}[csd]
print id gm gds cgs cgd gmb vth cgb cdb csb cdg cds csg csd
.endc
.end
