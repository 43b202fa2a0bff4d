* lizard_vref: AVDD to VREF rejection
.include cells/lizard_vref.spice
.include benches/fixture.spice

vsupply supply 0 dc {vdd} ac 1
xbench supply vref vref_fixture code=32

.control
op
ac dec 20 10 10meg
meas ac gain_10k_db find vdb(vref) at=10k
let psrr_10k_db = -gain_10k_db
print psrr_10k_db
.endc
.end
