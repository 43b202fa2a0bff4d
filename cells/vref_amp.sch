v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode error amplifier: I_b into each collector, the surplus K_I I_C folds into the mirror} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=IBP}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=VCP}
C {iopin.sym} -300 20 0 0 {name=p5 lab=F1}
C {iopin.sym} -300 50 0 0 {name=p6 lab=F2}
C {iopin.sym} -300 80 0 0 {name=p7 lab=EAO}
C {sg13g2_pr/rppd.sym} 0 -230 0 0 {name=RS1[5:0] w=3e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -260 0 0 {name=l1 lab=AVDD,S1_series[4:0]}
C {lab_pin.sym} 0 -200 0 0 {name=l2 lab=S1_series[4:0],S1}
C {sg13g2_pr/rppd.sym} 400 -230 0 0 {name=RS2[5:0] w=3e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -260 0 0 {name=l3 lab=AVDD,S2_series[4:0]}
C {lab_pin.sym} 400 -200 0 0 {name=l4 lab=S2_series[4:0],S2}
T {20.9 kohm, 0.64 V drop: gm RS near 6, so the I_b match is set by
these resistors, not by VT, and MB's flicker noise is divided down.
A larger drop starves the replica Q3 at ss, 3.0 V and 85 C.
Six 3 x 40 um units in series, whose five extra pairs of heads add 120 ohm} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MB1 l=8u w=192u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=65.28p ad=65.28p ps=384.68u pd=384.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=S1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IBP}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=F1}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MB2 l=8u w=192u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=65.28p ad=65.28p ps=384.68u pd=384.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=S2}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=IBP}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=F2}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=AVDD}
T {I_b = 30 uA = 1.25 I_C: five times MD.
1536 um2 for low flicker noise, which is 94 % of MB's noise power at 320 um2;
wide for a low VSG, which sets IBP.
Drawn as eight 24/8 units a side} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 50 0 0 {name=MC1 l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=8.16p ad=8.16p ps=48.68u pd=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=F1}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=EAO}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=F1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 50 0 0 {name=MC2 l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=8.16p ad=8.16p ps=48.68u pd=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 20 0 1 {name=l17 lab=F2}
C {lab_pin.sym} 380 50 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 420 80 0 1 {name=l19 lab=DM}
C {lab_pin.sym} 420 50 0 1 {name=l20 lab=F2}
T {Cascodes at 6 uA (K_I = 0.25), wells on their sources.
VSG 0.64 to 0.82 V puts the collectors 0.07 to 0.1 V above VBG.
Wide, so that F2 follows E down when VBG falls from a stuck-high
state: Q2 1.32 V at ss, 3.6 V, -20 C (1.43 V at 10 um and 20 uA).
Drawn as four 6/1 units a side} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MM1 l=40u w=96u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=32.64p ad=32.64p ps=192.68u pd=192.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=EAO}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=DM}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MM2 l=40u w=96u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=32.64p ad=32.64p ps=192.68u pd=192.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=DM}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=DM}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=AVSS}
T {Mirror, diode on the Q2 side. 3840 um2 a device, long for low gm and flicker noise
(64 % of its noise power at 800 um2); wide, so that the diode drains F2 fast
when VBG falls from a stuck-high state. Its mismatch reaches the collectors scaled by K_I.
Drawn as four 24/40 units a side} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CC[3:0] model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l29 lab=EAO}
C {lab_pin.sym} 800 230 0 0 {name=l30 lab=AVSS}
T {C_comp, 4 x 5.4 pF to AVSS: dominant pole at EAO, unity gain near 0.7 MHz.
Never from EAO to VREF: two inversions make that positive feedback} 860 180 0 0 0.2 0.2 {}
