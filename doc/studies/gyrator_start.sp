* Input impedance of the gyrator at its starting sizes, tt at 27 C, with ideal bias
* The bias sources and the servo stand-in are ideal and belong to this study only.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include gyrator.spice

* M1 load, M2 sink and a servo that holds n2 at 0.6 V through Rb
vdd vddf 0 1.2
iload vddf n2 0.9m
isink out 0 1.7m
eservo sref 0 n2 ref 1000
vref ref 0 0.6
rfilter sref ctl 1meg
cfilter ctl 0 1u
rb ctl n3 100k

iin 0 out dc 0 ac 1
x1 out n2 n3 vddf 0 gyrator

.control
op
let vgs1 = v(out)
let vgs2 = v(n3) - v(out)
let n3 = v(n3)
print vgs1 vgs2 n3
ac lin 3 1.9g 2.3g
let l_nh = imag(v(out)) / (2 * pi * frequency) * 1e9
let q = imag(v(out)) / real(v(out))
print l_nh q
.endc
.end
