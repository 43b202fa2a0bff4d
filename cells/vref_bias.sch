v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: the replica Q3 (in vref_core, collector C3) sets the I_b gate bias IBP, and VCP follows the emitter node} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VBG}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=E}
C {iopin.sym} -300 20 0 0 {name=p5 lab=IBP}
C {iopin.sym} -300 50 0 0 {name=p6 lab=VCP}
C {iopin.sym} -300 80 0 0 {name=p7 lab=C3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNC l=1u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=16.32p ad=16.32p ps=96.68u pd=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=IBP}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=C3}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=AVSS}
T {Cascode shields Q3 from the IBP diode, which sits near
AVDD - 2.0 V. Wide, so that C3 = VG - VGS lands near the folding nodes.} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MD l=8u w=38.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=13.056p ad=13.056p ps=77.48u pd=77.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=SD}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=IBP}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=IBP}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=AVDD}
T {Diode of the I_b mirror: a fifth of MB1 and MB2, at their length} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -330 0 0 {name=RD w=0.6e-6 l=240e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -360 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 0 -300 0 0 {name=l14 lab=SD}
T {102 kohm, about five times RS1: the degeneration ratio sets I_b = 5 I_C3} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=VG}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=VBG}
C {lab_pin.sym} 520 30 0 1 {name=l17 lab=AVSS}
C {lab_pin.sym} 520 0 0 1 {name=l18 lab=VG}
T {Follower: VG = VBG + 1.1 V, so the cascode gate falls with the core
and C3 never rises far above the emitters} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MFS l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -230 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 480 -200 0 0 {name=l20 lab=AVSS}
C {lab_pin.sym} 520 -170 0 1 {name=l21 lab=VG}
C {lab_pin.sym} 520 -200 0 1 {name=l22 lab=AVDD}
T {Long device: under 1 uA for the follower at 3.6 V} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=RCP w=0.5e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 0 {name=l23 lab=E}
C {lab_pin.sym} 500 280 0 0 {name=l24 lab=VCP}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=CCP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 700 280 0 0 {name=l26 lab=AVSS}
T {VCP is the emitter node through 21 kohm and 150 fF: no DC current,
so the folding nodes sit one cascode VGS above E in every state} 560 200 0 0 0.2 0.2 {}
C {capa.sym} 900 250 0 0 {name=CW1 value=20f}
C {lab_pin.sym} 900 220 0 0 {name=l27 lab=IBP}
C {lab_pin.sym} 900 280 0 0 {name=l28 lab=AVSS}
T {Estimated wire load: IBP runs to the amplifier} 900 200 0 0 0.2 0.2 {}
