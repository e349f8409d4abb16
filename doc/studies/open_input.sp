* Tank with net negative loss g = -0.021 and Rx loss x = 0.071 at 2 GHz, input driven and open
* Behavioural study of the second review's case 1; ideal elements, not a block of the design.
.param f0=2e9 lt=1.6e-9 g=-0.021 x=0.071
.param w0={2*3.14159265*f0} ct={1/(w0*w0*lt)} rp={w0*lt/g} rx={w0*lt/x}
ltank out 0 {lt}
ctank out 0 {ct}
rloss out 0 {rp}
rx out src {rx}
rsrc src in 50
vin in 0 dc 0 ac 1
.control
pz in 0 out 0 vol pol
print all
alter rsrc resistance = 1e12
pz in 0 out 0 vol pol
print all
.endc
.end
