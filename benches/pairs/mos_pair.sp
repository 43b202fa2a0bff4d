* sg13_hv MOS pairs: V_G difference at equal current, I_D difference at equal V_G
* header.spice (run folder): mismatch libraries, seed, temperature
.include header.spice

.param avdd=3.3
.param ipmos=25u inmos=5u
.param wp1=4u lp1=4u wp2=10u lp2=10u
.param wn1=20u ln1=10u wn2=10u ln2=20u

* kit devices with junction areas
.subckt pmos_device d g s w=1u l=1u
XM d g s s sg13_hv_pmos w={w} l={l} ng=1 m=1 as={w*0.5e-6} ad={w*0.5e-6} ps={2*(w+0.5e-6)} pd={2*(w+0.5e-6)}
.ends pmos_device
.subckt nmos_device d g s w=1u l=1u
XM d g s s sg13_hv_nmos w={w} l={l} ng=1 m=1 as={w*0.5e-6} ad={w*0.5e-6} ps={2*(w+0.5e-6)} pd={2*(w+0.5e-6)}
.ends nmos_device

* PMOS pair at equal current: two diodes
.subckt pmos_gate_pair ga gb s w=1u l=1u
XA ga ga s pmos_device w={w} l={l}
XB gb gb s pmos_device w={w} l={l}
IA ga 0 {ipmos}
IB gb 0 {ipmos}
.ends pmos_gate_pair

* PMOS pair at equal gate and drain voltage: the copy's drain follows the diode
.subckt pmos_current_pair g d s w=1u l=1u
XA g g s pmos_device w={w} l={l}
XB d g s pmos_device w={w} l={l}
IA g 0 {ipmos}
VSENSE d hold 0
EHOLD hold 0 g 0 1
.ends pmos_current_pair

* NMOS pair at equal current: two diodes
.subckt nmos_gate_pair ga gb w=1u l=1u
XA ga ga 0 nmos_device w={w} l={l}
XB gb gb 0 nmos_device w={w} l={l}
IA 0 ga {inmos}
IB 0 gb {inmos}
.ends nmos_gate_pair

* NMOS pair at equal gate and drain voltage
.subckt nmos_current_pair g d w=1u l=1u
XA g g 0 nmos_device w={w} l={l}
XB d g 0 nmos_device w={w} l={l}
IA 0 g {inmos}
VSENSE hold d 0
EHOLD hold 0 g 0 1
.ends nmos_current_pair

VAVDD avdd 0 {avdd}

XPG1 pg1a pg1b avdd pmos_gate_pair w={wp1} l={lp1}
XPG2 pg2a pg2b avdd pmos_gate_pair w={wp2} l={lp2}
XPI1 pi1g pi1d avdd pmos_current_pair w={wp1} l={lp1}
XPI2 pi2g pi2d avdd pmos_current_pair w={wp2} l={lp2}

XNG1 ng1a ng1b nmos_gate_pair w={wn1} l={ln1}
XNG2 ng2a ng2b nmos_gate_pair w={wn2} l={ln2}
XNI1 ni1g ni1d nmos_current_pair w={wn1} l={ln1}
XNI2 ni2g ni2d nmos_current_pair w={wn2} l={ln2}

.control
op
let pmos_1_dvg = v(pg1a) - v(pg1b)
let pmos_2_dvg = v(pg2a) - v(pg2b)
let pmos_1_di = @v.xpi1.vsense[i] / @i.xpi1.ia[dc] - 1
let pmos_2_di = @v.xpi2.vsense[i] / @i.xpi2.ia[dc] - 1
let nmos_1_dvg = v(ng1a) - v(ng1b)
let nmos_2_dvg = v(ng2a) - v(ng2b)
let nmos_1_di = @v.xni1.vsense[i] / @i.xni1.ia[dc] - 1
let nmos_2_di = @v.xni2.vsense[i] / @i.xni2.ia[dc] - 1
echo pmos_1_dvg = $&pmos_1_dvg
echo pmos_2_dvg = $&pmos_2_dvg
echo pmos_1_di_rel = $&pmos_1_di
echo pmos_2_di_rel = $&pmos_2_di
echo nmos_1_dvg = $&nmos_1_dvg
echo nmos_2_dvg = $&nmos_2_dvg
echo nmos_1_di_rel = $&nmos_1_di
echo nmos_2_di_rel = $&nmos_2_di
.endc

.end
