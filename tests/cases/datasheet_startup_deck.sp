* datasheet test case: the lines of a start-up run's deck that give AVDD
.param vdd=3.6
.option method=gear reltol=1e-4
vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
xbench supply vref vref_fixture code=32 supply={vdd}
