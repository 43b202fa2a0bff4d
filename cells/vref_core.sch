v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brokaw core: Q1 and Q2 at 1:8 emitter ratio, R1 in the Q2 emitter, R2a the fixed part of R_PTAT;
the bias replica Q3 in the same array} 0 -300 0 0 0.3 0.3 {}
T {Every unit is its own instance, so each gets its own area draw.
Self-heating is off (selft=0): a unit dissipates under 1 uW, and the
thermal node stalls the operating point at zero current and in the cold.} 0 -220 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VBG}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=C1}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=C2}
C {iopin.sym} -300 -10 0 0 {name=p7 lab=C3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=E}
C {iopin.sym} -300 50 0 0 {name=p5 lab=PT}
C {iopin.sym} -300 80 0 0 {name=p6 lab=AVSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[31:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=C1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=E}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVSS}
T {32 units: the unit count sets the npn area term,
16 mV (3 sigma) at VREF from the pair bench's 10 % Is spread} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2[255:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=C2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VBG}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=E2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=AVSS}
T {256 units: eight times Q1, so dVBE = Vt ln 8} 460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q3[7:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=C3}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VBG}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=E}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=AVSS}
T {Bias replica: 8 units on VBG and E at Q1's density, so 6.1 uA,
a quarter of I_C1, PTAT; its emitter current adds to R_PTAT's.
On the array's centre row, common centroid with Q1, so that a
gradient moves Q1 and Q3 alike. vref_bias cascodes C3.} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QD[81:0] model=npn13G2 spiceprefix=X Nx=1 spice_ignore=true
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=AVSS}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=AVSS}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=AVSS}
T {82 dummies: a ring of 74 around the 16 x 19 array and 8 on its
centre row beside Q3. Left out of simulation (spice_ignore): with every
terminal on AVSS their internal base nodes make the operating point
singular, and they carry no current} 1260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=R1[0:8] w=4.53e-6 l=4e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l13 lab=E2,r1n[1:8]}
C {lab_pin.sym} 400 280 0 0 {name=l14 lab=r1n[1:8],E}
T {9 units of 4.53 x 4 um, 2.20 kohm: 24.4 uA a side at 27 C.
18 um2 a unit, for low 1/f noise: 10 % of R1's noise power at fast.
Every core and ladder resistor is 4 um long, so all share one head fraction} 460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R2A[0:20] w=4.53e-6 l=4e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l15 lab=E,r2n[1:20]}
C {lab_pin.sym} 0 280 0 0 {name=l16 lab=r2n[1:20],R2T}
T {21 units in series, 5.30 kohm with R2T: with the ladder at code 32
the corrected core trims to 1.200 V at 27 C (R_PTAT about 6.45 kohm)} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=R2T w=6.53e-6 l=4e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 0 {name=l23 lab=R2T}
C {lab_pin.sym} 200 280 0 0 {name=l24 lab=RS}
T {Tail: 0.69 of a unit as one wider unit of the same length and head fraction.
Its width sets where the trim codes fall, so that the drift rows hold at every
OFFSET with the trim's rounding either way.
Drawn beside R1's centre unit, mirrored by an R2a unit} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 450 0 0 {name=RSIL[0:11] w=1.2e-6 l=4e-6 model=rsil body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 0 0 {name=l21 lab=RS,rsn[1:11]}
C {lab_pin.sym} 0 480 0 0 {name=l22 lab=rsn[1:11],PT}
T {Curvature correction: 12 rsil units of 1.2 x 4 um, 0.37 kohm, 5.7 % of R_PTAT.
rsil's TC1 (+3100 ppm/K against about +100 for the 4 um rppd units) makes R_PTAT/R1 rise
by about 170 ppm/K, sized from the trimmed macro's quadratic drift term} 60 410 0 0 0.2 0.2 {}
