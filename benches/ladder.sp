* lizard-vref trim ladder: VREF at every code
.include cells/lizard_vref.spice
* KLU solves the whole macro about five times faster than the default sparse solver.
.option klu
* steps of 1.5 mV are judged, so Newton must settle well below the default 1e-3
.option reltol=1e-5
.include benches/fixture.spice

* code, and the start guess of the operating point at that code; both the
* code and the guess's temperature are set from the control block below
.param guess_code=0 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 {vdd}
xbench supply vref vref_fixture code={guess_code} supply={vdd}

.control
save vref
let vref_all = vector(64)
let failures = 0
let code = 0

* Each code is its own operating point from the start guess at that code:
* reset takes the new code into the trim sources and the decoder's guess.
while code < 64
  alterparam guess_code = $&code
  alterparam guess_temp = $temp
  reset
  * A failed op leaves no new plot, so the current plot is still const.
  op
  strcmp unchanged "$curplot" "const"
  if $unchanged = 0
    let const.failures = const.failures + 1
    echo "operating point failed at code $&code"
  else
    let const.vref_all[const.code] = v(vref)
    destroy $curplot
  end
  setplot const
  let code = code + 1
end

if failures = 0
  let steps = vref_all[1,63] - vref_all[0,62]
  let min_step_mv = 1000 * vecmin(steps)
  print min_step_mv
  write ladder_vref.raw vref_all
else
  echo "no step figure: $&failures codes failed"
end
.endc

.end
