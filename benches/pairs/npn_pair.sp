* npn13G2 group pairs: V_BE difference at equal unit current
* header.spice (run folder): mismatch libraries, seed, temperature
.include header.spice

* Q1 unit current: 24.4 uA over 32 units
.param iunit=0.7625u

* eight units, one instance each, selft=0 as in the schematics
.subckt npn_group8 c e
XU1 c c e e npn13G2 Nx=1 selft=0
XU2 c c e e npn13G2 Nx=1 selft=0
XU3 c c e e npn13G2 Nx=1 selft=0
XU4 c c e e npn13G2 Nx=1 selft=0
XU5 c c e e npn13G2 Nx=1 selft=0
XU6 c c e e npn13G2 Nx=1 selft=0
XU7 c c e e npn13G2 Nx=1 selft=0
XU8 c c e e npn13G2 Nx=1 selft=0
.ends npn_group8

* thirty-two units
.subckt npn_group32 c e
XG1 c e npn_group8
XG2 c e npn_group8
XG3 c e npn_group8
XG4 c e npn_group8
.ends npn_group32

* N = 1
I1A 0 q1a {iunit}
I1B 0 q1b {iunit}
XQ1A q1a q1a 0 0 npn13G2 Nx=1 selft=0
XQ1B q1b q1b 0 0 npn13G2 Nx=1 selft=0

* N = 8
I8A 0 q8a {8*iunit}
I8B 0 q8b {8*iunit}
XQ8A q8a 0 npn_group8
XQ8B q8b 0 npn_group8

* N = 32, the Q1 group
I32A 0 q32a {32*iunit}
I32B 0 q32b {32*iunit}
XQ32A q32a 0 npn_group32
XQ32B q32b 0 npn_group32

* bias replica Q3 (8 units) against a Q1 group (32 units) at Q1's density
I3R 0 q3r {8*iunit}
I3C 0 q3c {32*iunit}
XQ3R q3r 0 npn_group8
XQ3C q3c 0 npn_group32

.control
op
let dvbe_1 = v(q1a) - v(q1b)
let dvbe_8 = v(q8a) - v(q8b)
let dvbe_32 = v(q32a) - v(q32b)
let dvbe_8_32 = v(q3r) - v(q3c)
echo npn_1_dvbe = $&dvbe_1
echo npn_8_dvbe = $&dvbe_8
echo npn_32_dvbe = $&dvbe_32
echo npn_8_32_dvbe = $&dvbe_8_32
.endc

.end
