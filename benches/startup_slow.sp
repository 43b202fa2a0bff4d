* lizard_vref: start-up on a 1 ms AVDD ramp
.include cells/lizard_vref.spice
* KLU solves the whole macro about five times faster than the default sparse solver.
.option klu
.include benches/fixture.spice
.option method=gear reltol=1e-4
* Early in the ramp at -20 C the HBTs' nodes carry femtoamps and float: Newton stopped there
* ("timestep too small") at ss and at ff, 3.6 V. 1 pA/V from every node to ground and an
* abstol of 10 pA hold them. A stronger shunt loads every npn unit's inner nodes: 100 pA/V
* moved the settled VREF by 1.8 mV.
.option rshunt=1e12 abstol=1e-11

* ramp from 1 us to 1001 us
vsupply supply 0 pwl(0 0 1u 0 1001u {vdd})
xbench supply vref vref_fixture code=32 supply={vdd}

.control
save v(vref) v(xbench.xdut.f1) v(xbench.xdut.f2) v(xbench.xdut.e)
+ v(xbench.xdut.xcore.e2) v(xbench.xdut.c3)
tran 100n 1101u 0 1u uic
wrdata startup_curve.txt v(vref)

let vce_q1 = v(xbench.xdut.f1) - v(xbench.xdut.e)
let vce_q2 = v(xbench.xdut.f2) - v(xbench.xdut.xcore.e2)
let vce_q3 = v(xbench.xdut.c3) - v(xbench.xdut.e)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
meas tran vce_q3_max max vce_q3
let vce_max_v = vce_q1_max
if vce_q2_max > vce_max_v
  let vce_max_v = vce_q2_max
end
if vce_q3_max > vce_max_v
  let vce_max_v = vce_q3_max
end
print vce_max_v

* 100 us after the end of the ramp
meas tran vref_end find v(vref) at=1101u
let err_pct = 100*(vref_end - 1.2)/1.2
print err_pct
.endc
.end
