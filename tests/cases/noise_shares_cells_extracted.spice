* noise shares test case: vref_core and vref_amp as an extraction names them, vref_out as its schematic
* vref_core, extracted by the project
.subckt vref_core VBG C1 C2 C3 E PT AVSS
X0 C2 VBG e2 AVSS npn13g2 nx=1 selft=0
X1 C2 VBG e2 AVSS npn13g2 nx=1 selft=0
X2 net_3_1_n13 E AVSS rppd l=2u w=2u
X3 C1 VBG E AVSS npn13g2 nx=1 selft=0
X4 C2 VBG e2 AVSS npn13g2 nx=1 selft=0
X5 e2 net_3_1_n13 AVSS rppd l=2u w=2u
X6 r2p rs AVSS rppd l=2u w=2u
X7 C1 VBG E AVSS npn13g2 nx=1 selft=0
X8 net_7_4_n25 PT AVSS rsil l=4u w=1u
X9 C2 VBG e2 AVSS npn13g2 nx=1 selft=0
X10 E net_5_2_n15 AVSS rppd l=2u w=2u
X11 C3 VBG E AVSS npn13g2 nx=1 selft=0
X12 net_5_2_n15 r2p AVSS rppd l=2u w=2u
X13 AVSS AVSS AVSS rsil l=4u w=1u
X14 rs r2p AVSS rppd l=2u w=2u
X15 rs net_7_4_n25
+ AVSS rsil l=4u w=1u
X16 AVSS AVSS AVSS AVSS npn13g2 nx=1 selft=0
X17 AVSS AVSS AVSS rppd l=2u w=2u
Rfloat0 net_9_9_n15 0 1e15
Cw0 AVSS C1 3.3e-14
Cw1 net_9_9_n15 E 1e-17
.ends vref_core

* vref_amp, extracted by Magic
.subckt vref_amp AVDD AVSS IBP VCP F1 F2 EAO
X0 F1 F1 F1 F1 sg13_hv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=1u pre_layout=0
X1 s2 IBP F2 AVDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X2 s1 IBP F1 AVDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X3 F2 IBP s2 AVDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X4 net_1_1_96 AVDD AVSS rppd l=40u w=2.5u
X5 s1 IBP F1 AVDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X6 net_1_1_96 s1 AVSS rppd l=40u w=2.5u
X7 AVDD net_2_2_96 AVSS rppd l=40u w=2.5u
X8 net_2_2_96 s2 AVSS rppd l=40u w=2.5u
X9 F1 VCP EAO F1 sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X10 F2 VCP dm F2 sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X11 AVSS dm EAO AVSS sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=20u pre_layout=0
X12 AVSS dm dm AVSS sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=20u pre_layout=0
X13 EAO AVSS cap_cmim l=60u w=60u
X14 AVSS AVSS AVSS AVSS sg13_hv_nmos ad=6.8p pd=40.68u as=0 ps=0 w=20u l=20u pre_layout=0
X15 AVSS AVSS AVSS rppd l=40u w=2.5u
Rfloat0 net_4_4_56 0 1e15
Cw0 EAO AVSS 1e-15
.ends vref_amp

* vref_out
.subckt vref_out AVDD AVSS EAO PG VREF VBG OB
XMN PG EAO AVSS AVSS sg13_hv_nmos w=80u l=1u ng=1 m=1
XRT[0] VREF rtn[1] AVSS rppd w=1e-6 l=8e-6 m=1 b=0
XRT[1] rtn[1] VBG AVSS rppd w=1e-6 l=8e-6 m=1 b=0
CW1 VREF AVSS 30f m=1
.ends vref_out
