* lizard_vref: I_b over I_C and the replica's Vce at both ends of the temperature range
.include cells/lizard_vref.spice
.include benches/fixture.spice

* start guess of the operating point at mid-code; its temperature is set in the loop below
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 {vdd}
xbench supply vref vref_fixture code=32 supply={vdd}

.control
let ratio_min = 100
let ratio_max = 0
let vce_q3_min = 100
let vce_q1_min = 100
foreach temperature -20 27 85
  alterparam guess_temp = $temperature
  reset
  option temp = $temperature
  op
  let ib1 = @n.xbench.xdut.xamp.xmb1.nsg13_hv_pmos[ids]
  let ib2 = @n.xbench.xdut.xamp.xmb2.nsg13_hv_pmos[ids]
  let imc1 = @n.xbench.xdut.xamp.xmc1.nsg13_hv_pmos[ids]
  let imc2 = @n.xbench.xdut.xamp.xmc2.nsg13_hv_pmos[ids]
  let ratio1 = ib1/(ib1 - imc1)
  let ratio2 = ib2/(ib2 - imc2)
  echo "temperature $temperature C: I_b1 $&ib1 A, I_b/I_C side 1 $&ratio1, side 2 $&ratio2"
  * headroom of the replica against the core's collectors
  let vce_q1 = v(xbench.xdut.f1) - v(xbench.xdut.e)
  let vce_q3 = v(xbench.xdut.c3) - v(xbench.xdut.e)
  echo "temperature $temperature C: Vce Q1 $&vce_q1 V, Vce Q3 $&vce_q3 V"
  let ratio_min = min(ratio_min, min(ratio1, ratio2))
  let ratio_max = max(ratio_max, max(ratio1, ratio2))
  let vce_q1_min = min(vce_q1_min, vce_q1)
  let vce_q3_min = min(vce_q3_min, vce_q3)
end
* extremes over the three temperatures
print ratio_min ratio_max vce_q1_min vce_q3_min
.endc
.end
