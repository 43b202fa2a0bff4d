v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: while VBG is low, MSP pulls PG down, which turns on the pass device} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=VBG}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MSU l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=AVSS}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=AVDD}
T {Weak pull-up, always on: the only current drawn once
the core runs, under 1 uA at 3.6 V} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MSS l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=X}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=VBG}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=AVSS}
T {Senses VBG. Weak (W/L = 1/4) so that X falls only once VBG passes 0.75 to 0.94 V,
about 0.1 V under the running 1.04 V: the core then runs near its own current,
and C_comp charges in a few microseconds. At 0.5/4 the catch reached 1.05 V at ss, cold} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 50 0 0 {name=MSP l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 20 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 380 50 0 0 {name=l10 lab=X}
C {lab_pin.sym} 420 80 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 420 50 0 1 {name=l12 lab=AVSS}
T {Acts on PG only, never on EAO or a cascode drain.
Small, so the overshoot of VREF stays short} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 50 0 0 {name=RZ w=0.5e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 20 0 0 {name=l13 lab=X}
C {lab_pin.sym} 800 80 0 0 {name=l14 lab=COMP}
C {sg13g2_pr/cap_cmim.sym} 1000 50 0 0 {name=CC model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 20 0 0 {name=l15 lab=COMP}
C {lab_pin.sym} 1000 80 0 0 {name=l16 lab=AVDD}
T {Compensation of the start-up loop (VBG, X, PG, VREF): with X bare,
the loop has 50 dB and three poles and rings at about 17 MHz while EAO is low.
CC (5 pF) puts the dominant pole on X, RZ (21 kohm) a zero near the VREF pole.
CC goes to AVDD so that X rises with the supply ramp} 800 110 0 0 0.2 0.2 {}
