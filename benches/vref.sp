* lizard_vref: VREF at mid-code
.include cells/lizard_vref.spice
* KLU solves the whole macro about five times faster than the default sparse solver.
.option klu
* VREF is judged to 0.1 mV, so Newton must settle well below the default 1e-3.
.option reltol=1e-5
.include benches/fixture.spice

* start guess of the operating point at mid-code; its temperature is the run's own, below
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 {vdd}
xbench supply vref vref_fixture code=32 supply={vdd}

.control
alterparam guess_temp=$temp
reset
op
let vref_mv = 1000*v(vref)
print vref_mv
.endc
.end
