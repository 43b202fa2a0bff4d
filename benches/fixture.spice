* lizard_vref bench fixture: supply network, trim drive and the reference buffer's gate load
* code is the TRIM code, offset the OFFSET code; supply is the AVDD level that the bits swing to.

.subckt vref_fixture SUPPLY VREF params: code=32 supply=3.3 offset=8

* supply pin
rsupply SUPPLY AVDD 1
csupply AVDD 0 1n

* trim bits from the tester through 1 kohm, held at full swing
vbit5 bit5 0 {supply*(floor(code/32) - 2*floor(code/64))}
vbit4 bit4 0 {supply*(floor(code/16) - 2*floor(code/32))}
vbit3 bit3 0 {supply*(floor(code/8) - 2*floor(code/16))}
vbit2 bit2 0 {supply*(floor(code/4) - 2*floor(code/8))}
vbit1 bit1 0 {supply*(floor(code/2) - 2*floor(code/4))}
vbit0 bit0 0 {supply*(code - 2*floor(code/2))}
rbit5 bit5 TRIM5 1k
rbit4 bit4 TRIM4 1k
rbit3 bit3 TRIM3 1k
rbit2 bit2 TRIM2 1k
rbit1 bit1 TRIM1 1k
rbit0 bit0 TRIM0 1k

* offset bits, the same way
vobit3 obit3 0 {supply*(floor(offset/8) - 2*floor(offset/16))}
vobit2 obit2 0 {supply*(floor(offset/4) - 2*floor(offset/8))}
vobit1 obit1 0 {supply*(floor(offset/2) - 2*floor(offset/4))}
vobit0 obit0 0 {supply*(offset - 2*floor(offset/2))}
robit3 obit3 OFFSET3 1k
robit2 obit2 OFFSET2 1k
robit1 obit1 OFFSET1 1k
robit0 obit0 OFFSET0 1k

xdut AVDD 0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OFFSET3 OFFSET2 OFFSET1 OFFSET0 VREF lizard_vref

* ADC reference buffer input pair
xload1 0 VREF 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload2 0 VREF 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends vref_fixture
