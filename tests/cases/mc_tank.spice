* An ideal tank that stands in for bpf in tests of the mc bench: the ac bench's tank with vddf held by a
* source. No code input acts on it.
.subckt bpf in out ca0 ca1 ca2 q0 q1 q2 q3 q4 q5 rx0 rx1 rx2 rx3 rx4 vdd vss
ltank out vss {inductance}
ctank out vss {capacitance}
bloss out vss i = {conductance} * v(out)
rx in out {rx_ohm}
vvddf vddf vss {vddf_v}
.ends bpf
