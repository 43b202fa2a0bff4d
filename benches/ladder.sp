* lizard-vref trim ladder: VREF at every code
.include cells/lizard_vref.spice
* KLU solves the whole macro about five times faster than the default sparse solver.
.option klu

* supply
Vsupply supply 0 {vdd}
Rsupply supply avdd 1
Csupply avdd 0 1n

* trim bits, code 0 until the loop sets them
Vtrim5 trim_source5 0 0
Vtrim4 trim_source4 0 0
Vtrim3 trim_source3 0 0
Vtrim2 trim_source2 0 0
Vtrim1 trim_source1 0 0
Vtrim0 trim_source0 0 0
Rtrim5 trim_source5 trim5 1k
Rtrim4 trim_source4 trim4 1k
Rtrim3 trim_source3 trim3 1k
Rtrim2 trim_source2 trim2 1k
Rtrim1 trim_source1 trim1 1k
Rtrim0 trim_source0 trim0 1k

* ADC reference buffer input pair
XLOAD1 0 vref 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLOAD2 0 vref 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Every operating point of this macro needs gmin stepping, so the direct
* Newton attempt is skipped, which saves about a third of the run time.
.option noopiter

xdut avdd 0 trim5 trim4 trim3 trim2 trim1 trim0 vref lizard_vref

.control
save vref supply
op
let supply_found = v(supply)

* loop state lives in the const plot, which every op plot falls back to
setplot const
let supply = op1.supply_found
let vref_all = vector(64)
let failures = 0
let code = 0
destroy op1

while code < 64
  setplot const
  let bit = 0
  while bit < 6
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end

  * A failed op leaves no new plot, so the current plot is still const.
  op
  strcmp unchanged "$curplot" "const"
  if $unchanged = 0
    let const.failures = failures + 1
    echo "operating point failed at code $&code"
  else
    let const.vref_all[code] = v(vref)
    destroy $curplot
  end
  let const.code = code + 1
end

setplot const
if failures = 0
  let steps = vref_all[1,63] - vref_all[0,62]
  let min_step_mv = 1000 * vecmin(steps)
  print min_step_mv
else
  echo "no step figure: $&failures codes failed"
end
.endc

.end
