* lizard_vref: recovery from VBG held high, the second stuck state
.include cells/lizard_vref.spice
.include benches/fixture.spice
.option method=gear reltol=1e-4

* start guess of the operating point at mid-code; its temperature is the run's own, below
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 {vdd}
xbench supply vref vref_fixture code=32 supply={vdd}

* VREF held at 1.9 V through 1 kohm until 20 us and let go over 1 us
bforce vref 0 i = (v(vref) - 1.9)/1k * max(0, min(1, (21u - time)/1u))

.control
alterparam guess_temp=$temp
reset
save v(vref) v(xbench.xdut.f1) v(xbench.xdut.f2) v(xbench.xdut.e) v(xbench.xdut.xcore.e2) v(xbench.xdut.c3)
tran 10n 120u 0 100n
let vce_q1 = v(xbench.xdut.f1) - v(xbench.xdut.e)
let vce_q2 = v(xbench.xdut.f2) - v(xbench.xdut.xcore.e2)
let vce_q3 = v(xbench.xdut.c3) - v(xbench.xdut.e)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
meas tran vce_q3_max max vce_q3
meas tran vref_end find v(vref) at=120u
let error = abs(v(vref) - 1.2)
meas tran settle when error=0.012 cross=last
.endc
.end
