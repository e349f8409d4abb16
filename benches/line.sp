* line bench of bpf: vddf over a DC sweep of vdd from 1.08 V to 1.32 V, and vddf at 1.2 V
vdd vdd 0 {vdd}
rsource in 0 50
cload out 0 50f

* Every Q bit high, the Ca and Rx codes low; the code inputs follow vdd through the sweep
xdut in out 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 vdd 0 bpf

* Each operating point starts with gmin stepping. The first plain Newton pass can meet a singular matrix
* at an inner node of the sum bar's resistor model, which voids the run.
.option noopiter

.control
op
let vddf_v = v(xdut.vddf)
print vddf_v

dc vdd 1.08 1.32 0.01
let vddf_line_mv = (vecmax(v(xdut.vddf)) - vecmin(v(xdut.vddf))) * 1e3
let vddf_low_v = v(xdut.vddf)[0]
let vddf_high_v = v(xdut.vddf)[length(v(xdut.vddf)) - 1]
print vddf_line_mv vddf_low_v vddf_high_v
.endc
.end
