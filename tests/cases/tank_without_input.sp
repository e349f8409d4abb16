* The tank of bpf without its input branch: the admittance at out with in grounded, less the branch's
* short-circuit admittance from in to out, read as g where its susceptance crosses zero
vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 0
rsource source in 1e-3
iprobe 0 out dc 0 ac 1
cload out 0 50f
rshort out short 1e12
cshort short 0 1
@SOURCES@
xdut in out ca0 ca1 ca2 q0 q1 q2 q3 q4 q5 rx0 rx1 rx2 rx3 rx4 vdd 0 bpf
.option noopiter
.control
ac lin 801 @START@ @STOP@
let grounded = 1 / v(out)

* The branch with out held at AC ground through 1 mohm and 1 F
alter @iprobe[acmag] = 0
alter @vsource[acmag] = 1
alter rshort = 1e-3
ac lin 801 @START@ @STOP@
let branch = (v(out) - v(short)) / 1e-3 / v(in)
let tank = ac1.grounded - branch
let susceptance = imag(tank)
let conductance = real(tank)
let slope = deriv(susceptance)
meas ac zero when susceptance=0 cross=1
meas ac tank_conductance find conductance at=$&zero
meas ac tank_slope find slope at=$&zero
let g_tank = 2 * tank_conductance / (zero * tank_slope)
print g_tank
.endc
.end
