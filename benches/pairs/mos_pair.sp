* sg13_hv MOS pairs of vref_amp and vref_out: V_G difference at equal current, I_D difference at equal V_G
* header.spice (run folder): mismatch libraries, seed, temperature
.include header.spice

.param avdd=3.3
* I_b source, folded branch (cascode and mirror), driver and output diode
.param i_source=30.5u i_fold=6.1u i_driver=5u

* kit devices with the schematics' junction areas
.subckt pmos_device d g s b w=1u l=1u mismatch=1
XM d g s b sg13_hv_pmos w={w} l={l} ng=1 m=1 as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)} mm_ok={mismatch}
.ends pmos_device
.subckt nmos_device d g s w=1u l=1u
XM d g s s sg13_hv_nmos w={w} l={l} ng=1 m=1 as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
.ends nmos_device

* PMOS pair at equal current: two diodes, source and well on the supply
.subckt pmos_gate_pair ga gb s w=1u l=1u current=1u
XA ga ga s s pmos_device w={w} l={l}
XB gb gb s s pmos_device w={w} l={l}
IA ga 0 {current}
IB gb 0 {current}
.ends pmos_gate_pair

* NMOS pair at equal current: two diodes
.subckt nmos_gate_pair ga gb w=1u l=1u current=1u
XA ga ga 0 nmos_device w={w} l={l}
XB gb gb 0 nmos_device w={w} l={l}
IA 0 ga {current}
IB 0 gb {current}
.ends nmos_gate_pair

* NMOS pair at equal gate and drain voltage: the copy's drain follows the diode
.subckt nmos_current_pair g d w=1u l=1u current=1u
XA g g 0 nmos_device w={w} l={l}
XB d g 0 nmos_device w={w} l={l}
IA 0 g {current}
VSENSE hold d 0
EHOLD hold 0 g 0 1
.ends nmos_current_pair

* I_b source: MB (192/8, well on AVDD) over RS (six rppd of 3u x 40u)
.subckt source_device d g supply mos=1 res=1
XRS1 supply n1 0 rppd w=3e-6 l=40e-6 b=0 m=1 mm_ok={res}
XRS2 n1 n2 0 rppd w=3e-6 l=40e-6 b=0 m=1 mm_ok={res}
XRS3 n2 n3 0 rppd w=3e-6 l=40e-6 b=0 m=1 mm_ok={res}
XRS4 n3 n4 0 rppd w=3e-6 l=40e-6 b=0 m=1 mm_ok={res}
XRS5 n4 n5 0 rppd w=3e-6 l=40e-6 b=0 m=1 mm_ok={res}
XRS6 n5 s 0 rppd w=3e-6 l=40e-6 b=0 m=1 mm_ok={res}
XMB d g s supply pmos_device w=192u l=8u mismatch={mos}
.ends source_device

* I_b sources at equal gate and drain voltage; mos and res switch each part's mismatch
.subckt source_pair g d supply mos=1 res=1
XA g g supply source_device mos={mos} res={res}
XB d g supply source_device mos={mos} res={res}
IA g 0 {i_source}
VSENSE d hold 0
EHOLD hold 0 g 0 1
.ends source_pair

VAVDD avdd 0 {avdd}
* The sources start at zero current, where the rppd inner nodes leave the matrix singular.
.nodeset v(sig)=1.5 v(sid)=1.5 v(smg)=1.5 v(smd)=1.5 v(srg)=1.5 v(srd)=1.5

* MB1/MB2 alone, and the degenerated sources whole, MOS only and rppd only
XSG sga sgb avdd pmos_gate_pair w=192u l=8u current={i_source}
XSI sig sid avdd source_pair
XSM smg smd avdd source_pair res=0
XSR srg srd avdd source_pair mos=0

* cascodes MC1/MC2
XCG cga cgb avdd pmos_gate_pair w=24u l=1u current={i_fold}

* mirror MM1/MM2
XMG mga mgb nmos_gate_pair w=96u l=40u current={i_fold}
XMI mig mid nmos_current_pair w=96u l=40u current={i_fold}
* the same at half the current, as at half of K_I
XMH mhg mhd nmos_current_pair w=96u l=40u current={i_fold/2}

* driver MN, and the output mirror's devices MPD and MP
XDG dga dgb nmos_gate_pair w=80u l=1u current={i_driver}
XOG oga ogb avdd pmos_gate_pair w=10u l=1u current={i_driver}

.control
op
let source_dvg = v(sga) - v(sgb)
let source_di = @v.xsi.vsense[i] / @i.xsi.ia[dc] - 1
let source_mos_di = @v.xsm.vsense[i] / @i.xsm.ia[dc] - 1
let source_rppd_di = @v.xsr.vsense[i] / @i.xsr.ia[dc] - 1
let cascode_dvg = v(cga) - v(cgb)
let mirror_dvg = v(mga) - v(mgb)
let mirror_di = @v.xmi.vsense[i] / @i.xmi.ia[dc] - 1
let mirror_half_di = @v.xmh.vsense[i] / @i.xmh.ia[dc] - 1
let driver_dvg = v(dga) - v(dgb)
let output_dvg = v(oga) - v(ogb)
echo source_dvg = $&source_dvg
echo source_di_rel = $&source_di
echo source_mos_di_rel = $&source_mos_di
echo source_rppd_di_rel = $&source_rppd_di
echo cascode_dvg = $&cascode_dvg
echo mirror_dvg = $&mirror_dvg
echo mirror_di_rel = $&mirror_di
echo mirror_half_di_rel = $&mirror_half_di
echo driver_dvg = $&driver_dvg
echo output_dvg = $&output_dvg
.endc

.end
