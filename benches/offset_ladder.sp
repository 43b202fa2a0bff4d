* lizard-vref package-shift offset: VREF at every OFFSET code, TRIM at mid-code
.include cells/lizard_vref.spice
* KLU solves the whole macro about five times faster than the default sparse solver.
.option klu
* steps of 1 mV are judged, so Newton must settle well below the default 1e-3
.option reltol=1e-5
.include benches/fixture.spice

* OFFSET code, and the start guess of the operating point at that code; both
* are set from the control block below
.param guess_code=32 guess_offset=0 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 {vdd}
xbench supply vref vref_fixture code=32 supply={vdd} offset={guess_offset}

.control
save vref
let vref_all = vector(16)
let failures = 0
let code = 0

* Each code is its own operating point from the start guess at that code.
while code < 16
  alterparam guess_offset = $&code
  alterparam guess_temp = $temp
  reset
  * A failed op leaves no new plot, so the current plot is still const.
  op
  strcmp unchanged "$curplot" "const"
  if $unchanged = 0
    let const.failures = const.failures + 1
    echo "operating point failed at OFFSET code $&code"
  else
    let const.vref_all[const.code] = v(vref)
    destroy $curplot
  end
  setplot const
  let code = code + 1
end

if failures = 0
  let steps = vref_all[1,15] - vref_all[0,14]
  let min_step_mv = 1000 * vecmin(steps)
  let max_step_mv = 1000 * vecmax(steps)
  * VREF at code 0 and 15 against code 8: -8 and +7 mV by design
  let low_end_mv = 1000 * (vref_all[0] - vref_all[8])
  let high_end_mv = 1000 * (vref_all[15] - vref_all[8])
  print min_step_mv max_step_mv low_end_mv high_end_mv
  write offset_vref.raw vref_all
else
  echo "no step figure: $&failures codes failed"
end
.endc

.end
