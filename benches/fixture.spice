* lizard_vref bench fixture: supply network, trim drive and the reference buffer's gate load
* code is the TRIM code, offset the OFFSET code; supply is the AVDD level that the bits swing to.
* A fuse load steps every bit at step_time, over edge, from code_from and offset_from to code and
* offset; TRIM[5] moves late5 after the others. A from-code of -1 is the code itself, and the
* default step_time lies past every run, so each bit holds its level from t = 0 and in .op and .dc.

.subckt vref_fixture SUPPLY VREF params: code=32 supply=3.3 offset=8
+ code_from=-1 offset_from=-1 step_time=1 edge=10n late5=0

* supply pin
rsupply SUPPLY AVDD 1
csupply AVDD 0 1n

* codes before the step
.param trim_start = {code_from < 0 ? code : code_from}
.param offset_start = {offset_from < 0 ? offset : offset_from}
.param step_end = {step_time + edge}

* trim bits from the tester through 1 kohm, held at full swing
.param from5 = {supply*(floor(trim_start/32) - 2*floor(trim_start/64))}
.param from4 = {supply*(floor(trim_start/16) - 2*floor(trim_start/32))}
.param from3 = {supply*(floor(trim_start/8) - 2*floor(trim_start/16))}
.param from2 = {supply*(floor(trim_start/4) - 2*floor(trim_start/8))}
.param from1 = {supply*(floor(trim_start/2) - 2*floor(trim_start/4))}
.param from0 = {supply*(trim_start - 2*floor(trim_start/2))}
.param to5 = {supply*(floor(code/32) - 2*floor(code/64))}
.param to4 = {supply*(floor(code/16) - 2*floor(code/32))}
.param to3 = {supply*(floor(code/8) - 2*floor(code/16))}
.param to2 = {supply*(floor(code/4) - 2*floor(code/8))}
.param to1 = {supply*(floor(code/2) - 2*floor(code/4))}
.param to0 = {supply*(code - 2*floor(code/2))}
vbit5 bit5 0 dc {from5} pwl(0 {from5} {step_time + late5} {from5} {step_end + late5} {to5})
vbit4 bit4 0 dc {from4} pwl(0 {from4} {step_time} {from4} {step_end} {to4})
vbit3 bit3 0 dc {from3} pwl(0 {from3} {step_time} {from3} {step_end} {to3})
vbit2 bit2 0 dc {from2} pwl(0 {from2} {step_time} {from2} {step_end} {to2})
vbit1 bit1 0 dc {from1} pwl(0 {from1} {step_time} {from1} {step_end} {to1})
vbit0 bit0 0 dc {from0} pwl(0 {from0} {step_time} {from0} {step_end} {to0})
rbit5 bit5 TRIM5 1k
rbit4 bit4 TRIM4 1k
rbit3 bit3 TRIM3 1k
rbit2 bit2 TRIM2 1k
rbit1 bit1 TRIM1 1k
rbit0 bit0 TRIM0 1k

* offset bits, the same way
.param ofrom3 = {supply*(floor(offset_start/8) - 2*floor(offset_start/16))}
.param ofrom2 = {supply*(floor(offset_start/4) - 2*floor(offset_start/8))}
.param ofrom1 = {supply*(floor(offset_start/2) - 2*floor(offset_start/4))}
.param ofrom0 = {supply*(offset_start - 2*floor(offset_start/2))}
.param oto3 = {supply*(floor(offset/8) - 2*floor(offset/16))}
.param oto2 = {supply*(floor(offset/4) - 2*floor(offset/8))}
.param oto1 = {supply*(floor(offset/2) - 2*floor(offset/4))}
.param oto0 = {supply*(offset - 2*floor(offset/2))}
vobit3 obit3 0 dc {ofrom3} pwl(0 {ofrom3} {step_time} {ofrom3} {step_end} {oto3})
vobit2 obit2 0 dc {ofrom2} pwl(0 {ofrom2} {step_time} {ofrom2} {step_end} {oto2})
vobit1 obit1 0 dc {ofrom1} pwl(0 {ofrom1} {step_time} {ofrom1} {step_end} {oto1})
vobit0 obit0 0 dc {ofrom0} pwl(0 {ofrom0} {step_time} {ofrom0} {step_end} {oto0})
robit3 obit3 OFFSET3 1k
robit2 obit2 OFFSET2 1k
robit1 obit1 OFFSET1 1k
robit0 obit0 OFFSET0 1k

xdut AVDD 0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OFFSET3 OFFSET2 OFFSET1 OFFSET0 VREF lizard_vref

* ADC reference buffer input pair
xload1 0 VREF 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload2 0 VREF 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends vref_fixture
