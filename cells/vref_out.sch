v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage: degenerated driver into a PMOS diode, mirrored five times into VREF; the divider closes the loop on VBG} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=EAO}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=PG}
C {iopin.sym} -300 20 0 0 {name=p5 lab=VREF}
C {iopin.sym} -300 50 0 0 {name=p6 lab=VBG}
C {iopin.sym} -300 80 0 0 {name=p7 lab=OB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=PG}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=AVDD}
T {Diode load at 5 uA: PG follows AVDD, so MP's VSG holds with supply ripple} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP[4:0] l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=VREF}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=AVDD}
T {Pass device, five units of MPD: 25 uA for the divider} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=1u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=27.2p ad=27.2p ps=160.68u pd=160.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=PG}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=EAO}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=SN}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=AVSS}
T {Wide driver, weak inversion: EAO stays below the folding
nodes by more than a cascode's saturation voltage} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RSN w=0.5e-6 l=90e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l13 lab=SN}
C {lab_pin.sym} 0 180 0 0 {name=l14 lab=AVSS}
T {47 kohm degeneration: the stage gain falls to about VREF over the 0.23 V drop,
so C_comp of 21.6 pF sets a unity gain near 0.7 MHz. Without it C_comp would be near 100 pF} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=RT[0:2] w=1.92e-6 l=16e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 20 0 0 {name=l15 lab=VREF,rtn[1:2]}
C {lab_pin.sym} 400 80 0 0 {name=l16 lab=rtn[1:2],VBG}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RB[0:15] w=1.92e-6 l=16e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l17 lab=VBG,rbn[1:15]}
C {lab_pin.sym} 400 230 0 0 {name=l18 lab=rbn[1:15],OB}
T {Divider of one 1.92 x 16 um unit, 31 um2 for low 1/f noise: R_top is 3 units, R_bot 16 units
here and the rest in vref_offset, 1.29 units at OFFSET code 8. VREF/VBG = 1.1735 gives
1.200 V from the corrected core's 1.023 V zero-TC VBG, 27 uA in all} 460 100 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=CW1 value=30f}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=VREF}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=AVSS}
C {capa.sym} 900 200 0 0 {name=CW2 value=20f}
C {lab_pin.sym} 900 170 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 900 230 0 0 {name=l22 lab=AVSS}
T {Estimated wire loads} 800 140 0 0 0.2 0.2 {}
