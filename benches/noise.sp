* lizard_vref: output noise density at 1 kHz
.include cells/lizard_vref.spice
.include benches/fixture.spice

vsupply supply 0 dc {vdd} ac 1
xbench supply vref vref_fixture code=32

.control
op
noise v(vref) vsupply lin 1 1k 1k
setplot noise1
let vn_1k_nv = 1e9*onoise_spectrum
print vn_1k_nv
.endc
.end
