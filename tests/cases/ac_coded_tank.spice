* An ideal tank whose codes act on it, standing in for bpf in tests of the ac bench's search. Each Ca
* unit joins out through a behavioural switch. The conductance falls linearly with the Q code and Rx
* rises linearly with the Rx code.
.subckt bpf in out ca0 ca1 ca2 q0 q1 q2 q3 q4 q5 rx0 rx1 rx2 rx3 rx4 vdd vss
ltank out vss {inductance}
ctank out vss {fixed}
cunit0 out m0 {unit}
bswitch0 m0 vss i = v(m0) * 1e3 * {on0}
rhold0 m0 vss 1e9
cunit1 out m1 {unit2}
bswitch1 m1 vss i = v(m1) * 1e3 * {on1}
rhold1 m1 vss 1e9
cunit2 out m2 {unit4}
bswitch2 m2 vss i = v(m2) * 1e3 * {on2}
rhold2 m2 vss 1e9
bloss out vss i = v(out) * ({top} - {step} * (v(q0) + 2 * v(q1) + 4 * v(q2) + 8 * v(q3) + 16 * v(q4) + 32 * v(q5)) / v(vdd))
brx in out i = (v(in) - v(out)) / ({rx_base} + {rx_step} * (v(rx0) + 2 * v(rx1) + 4 * v(rx2) + 8 * v(rx3) + 16 * v(rx4)) / v(vdd))
.ends bpf
