* lizard_vref: fuse load, every trim bit stepped at once after a 10 us AVDD ramp
.include cells/lizard_vref.spice
* KLU solves the whole macro about five times faster than the default sparse solver.
.option klu
.include benches/fixture.spice
.option method=gear reltol=1e-4
* as in benches/startup.sp: the HBTs' nodes float early in the ramp at -20 C
.option rshunt=1e12 abstol=1e-11
* The bits' linear edge leaves no truncation error, so the step grows to about 1.4 ns before
* the decoder's inputs reach their threshold, and at -20 C Newton then missed across the
* switching and cut the step down to 2.5e-20 s ("timestep too small" in a Q2 unit, design
* notes). A tighter truncation tolerance crosses the switching in shorter steps.
.option trtol=1

* ramp from 1 us to 11 us at the from-codes; the bits step at 60 us with 10 ns edges.
* benches/trim_step.py sets each case's codes and TRIM[5]'s delay.
vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
xbench supply vref vref_fixture code=32 supply={vdd} offset=8 code_from=0 offset_from=0
+ step_time=60u edge=10n late5=0

.control
save v(vref) v(xbench.xdut.xstart.x) @n.xbench.xdut.xstart.xmsp.nsg13_hv_nmos[ids]
tran 10n 85u 0 20n uic
wrdata trim_step_curve.txt v(vref)

* the start-up after the step: node X and the pull-down MSP
meas tran x_max_v max v(xbench.xdut.xstart.x) from=60u to=85u
meas tran msp_max max @n.xbench.xdut.xstart.xmsp.nsg13_hv_nmos[ids] from=60u to=85u
let msp_max_ua = 1e6*msp_max
print msp_max_ua
.endc
.end
