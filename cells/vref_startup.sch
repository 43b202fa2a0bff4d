v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: while the core's current is low, MSP pulls PG down, which turns on the pass device} 0 -460 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=IBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MSU l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=AVSS}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=AVDD}
T {Weak pull-up, always on: the reference that the sink must beat. 1.15 uA at tt,
0.73 to 1.71 uA over the corners and crossings, most at ff, 3.6 V, -20 C
(startup_margin bench, no mismatch)} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -330 0 0 {name=RSC[3:0] w=0.6e-6 l=240e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -360 0 0 {name=l5 lab=AVDD,COPY[3:1]}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=COPY[3:1],COPY}
T {Four units of RD in series: with MSC a quarter of MD at MD's density,
the copy is I_C3/4 (1.5 uA) at every corner and temperature.
An rhigh degeneration of the same value, whose TC is not RD's,
spread the sink 2.8 times over the corners} 460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -200 0 0 {name=MSC l=8u w=9.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=3.264p ad=3.264p ps=19.88u pd=19.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -230 0 1 {name=l7 lab=COPY}
C {lab_pin.sym} 360 -200 0 0 {name=l8 lab=IBP}
C {lab_pin.sym} 400 -170 0 1 {name=l9 lab=SENSE}
C {lab_pin.sym} 400 -200 0 1 {name=l10 lab=AVDD}
T {Copy of the bias current: a quarter of MD's width at its length,
well on AVDD as MD's. IBP sits near AVDD when the core
carries nothing, so the copy is then zero and X stays high} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 50 0 0 {name=MSD l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 20 0 1 {name=l11 lab=SENSE}
C {lab_pin.sym} 360 50 0 0 {name=l12 lab=SENSE}
C {lab_pin.sym} 400 80 0 1 {name=l13 lab=AVSS}
C {lab_pin.sym} 400 50 0 1 {name=l14 lab=AVSS}
T {Diode of the sink mirror at the copy's current} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MSS l=8u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 20 0 1 {name=l15 lab=X}
C {lab_pin.sym} -20 50 0 0 {name=l16 lab=SENSE}
C {lab_pin.sym} 20 80 0 1 {name=l17 lab=AVSS}
C {lab_pin.sym} 20 50 0 1 {name=l18 lab=AVSS}
T {Sink, four times MSD: the core's I_C3 against the pull-up.
3.4 to 10 times the pull-up over the corners and crossings,
at every TRIM and OFFSET code (startup_margin bench).
At twice MSD the weakest crossing had 1.24} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 50 0 0 {name=MSP l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 20 0 1 {name=l19 lab=PG}
C {lab_pin.sym} 780 50 0 0 {name=l20 lab=X}
C {lab_pin.sym} 820 80 0 1 {name=l21 lab=AVSS}
C {lab_pin.sym} 820 50 0 1 {name=l22 lab=AVSS}
T {Acts on PG only, never on EAO or a cascode drain.
Long: with X risen with the ramp, a 1/2 device drew 50 uA
and lifted VREF to 2.9 V} 860 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 50 0 0 {name=RZ w=0.5e-6 l=40e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 20 0 0 {name=l23 lab=X}
C {lab_pin.sym} 1200 80 0 0 {name=l24 lab=COMP}
C {sg13g2_pr/cap_cmim.sym} 1400 50 0 0 {name=CC model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 20 0 0 {name=l25 lab=COMP}
C {lab_pin.sym} 1400 80 0 0 {name=l26 lab=AVDD}
T {Start-up loop (X, PG, VREF, VBG, the core, IBP, SENSE, X):
CC (5 pF) to AVDD, so X rises with the supply ramp and the pull-down
acts during the ramp; RZ (21 kohm) a zero near the VREF pole.
At 2 pF the loop hunted once the sink was four times MSD
(12 turns and 36 us at the slow corner)} 1200 110 0 0 0.2 0.2 {}
