* lizard_vref: VREF at both ends of the trim ladder and at mid-code
.include cells/lizard_vref.spice
.option klu
.option reltol=1e-5
.include benches/fixture.spice

* the code and the start guess at that code are both set from the control block
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/start_guess.spice

vsupply supply 0 {vdd}
xbench supply vref vref_fixture code={guess_code} supply={vdd}

.control
alterparam guess_temp = $temp
foreach code 0 32 63
  alterparam guess_code = $code
  reset
  setplot const
  * A failed op leaves no new plot, so its figure is left out and the budget stops.
  op
  strcmp unchanged "$curplot" "const"
  if $unchanged = 0
    echo "operating point failed at code $code"
  else
    let vref_code{$code}_mv = 1000*v(vref)
    print vref_code{$code}_mv
    destroy $curplot
  end
end
.endc
.end
