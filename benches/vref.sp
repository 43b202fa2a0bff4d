* lizard_vref: VREF at mid-code
.include cells/lizard_vref.spice
* KLU solves the whole macro about five times faster than the default sparse solver.
.option klu
.include benches/fixture.spice

vsupply supply 0 {vdd}
xbench supply vref vref_fixture code=32

.control
op
let vref_mv = 1000*v(vref)
print vref_mv
.endc
.end
