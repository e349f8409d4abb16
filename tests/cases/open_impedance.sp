* Impedance at out of bpf with in open and the codes held, a second reading of the ac bench's g_open
vdd vdd 0 {vdd}
rsource in 0 1e9
iprobe 0 out dc 0 ac 1
cload out 0 50f
@SOURCES@
xdut in out ca0 ca1 ca2 q0 q1 q2 q3 q4 q5 rx0 rx1 rx2 rx3 rx4 vdd 0 bpf
.option noopiter
.control
ac lin 4001 @START@ @STOP@
let impedance = mag(v(out))
meas ac peak max impedance
let half = peak / sqrt(2)
meas ac lower when impedance=half rise=1
meas ac upper when impedance=half fall=last
let q_open = sqrt(lower * upper) / (upper - lower)
print q_open
.endc
.end
