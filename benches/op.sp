* op bench of bpf: supply current at the largest Q code, with the servo's error, vddf and the Q DAC's current
vdd vdd 0 {vdd}
rsource in 0 50
cload out 0 50f

* Every Q bit high, the Ca and Rx codes low
xdut in out 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 vdd 0 bpf

* Each operating point starts with gmin stepping. The first plain Newton pass can meet a singular matrix
* at an inner node of the sum bar's resistor model, which voids the run.
.option noopiter

.control
op
let idd_ma = -i(vdd) * 1e3
let servo_error_mv = (v(xdut.n2) - v(xdut.n2ref)) * 1e3
let vddf_v = v(xdut.vddf)
let n3_v = v(xdut.n3)
* The DAC's current is the load mirror's diode current
let dac_ua = @n.xdut.xbias.xmld.nsg13_lv_pmos[ids] * 1e6
let i1_ma = @n.xdut.xbias.xmload.nsg13_lv_pmos[ids] * 1e3
print idd_ma servo_error_mv vddf_v n3_v dac_ua i1_ma
.endc
.end
