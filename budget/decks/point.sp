* lizard_vref: operating point for the error budget's sensitivities
.include cells/lizard_vref.spice
.option klu
* sensitivities are differences of a few microvolts, so Newton settles far below them
.option reltol=1e-7 vntol=1e-9
.include benches/fixture.spice

* start guess of the operating point at mid-code
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 {vdd}
xbench supply vref vref_fixture code=32 supply={vdd}

.control
alterparam guess_temp=$temp
reset
op
let vref_v = v(vref)
let vbg_v = v(xbench.xdut.vbg)
let ptat_v = v(xbench.xdut.e)
let ib1_a = @n.xbench.xdut.xamp.xmb1.nsg13_hv_pmos[ids]
let ib2_a = @n.xbench.xdut.xamp.xmb2.nsg13_hv_pmos[ids]
let imc1_a = @n.xbench.xdut.xamp.xmc1.nsg13_hv_pmos[ids]
let imc2_a = @n.xbench.xdut.xamp.xmc2.nsg13_hv_pmos[ids]
let ic1_a = ib1_a - imc1_a
let ic2_a = ib2_a - imc2_a
let imn_a = @n.xbench.xdut.xout.xmn.nsg13_hv_nmos[ids]
let impd_a = @n.xbench.xdut.xout.xmpd.nsg13_hv_pmos[ids]
print vref_v vbg_v ptat_v ib1_a ib2_a imc1_a imc2_a ic1_a ic2_a imn_a impd_a
.endc
.end
