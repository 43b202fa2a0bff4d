* lizard_vref: AVDD to VREF rejection
.include cells/lizard_vref.spice
* KLU solves the whole macro about five times faster than the default sparse solver.
.option klu
.include benches/fixture.spice

* start guess of the operating point at mid-code; its temperature is the run's own, below
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 dc {vdd} ac 1
xbench supply vref vref_fixture code=32 supply={vdd}

.control
alterparam guess_temp=$temp
reset
op
ac dec 20 10 10meg
wrdata psrr_curve.txt vdb(vref)
meas ac gain_10k_db find vdb(vref) at=10k
let psrr_10k_db = -gain_10k_db
print psrr_10k_db
.endc
.end
