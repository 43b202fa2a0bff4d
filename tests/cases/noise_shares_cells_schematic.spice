* noise shares test case: vref_core, vref_amp and vref_out as the schematics name them
.subckt vref_core VBG C1 C2 C3 E PT AVSS
*.PININFO VBG:B C1:B C2:B C3:B E:B PT:B AVSS:B
XQ1[1] C1 VBG E AVSS npn13G2 Nx=1 selft=0
XQ1[0] C1 VBG E AVSS npn13G2 Nx=1 selft=0
XQ2[3] C2 VBG E2 AVSS npn13G2 Nx=1 selft=0
XQ2[2] C2 VBG E2 AVSS npn13G2 Nx=1 selft=0
XQ2[1] C2 VBG E2 AVSS npn13G2 Nx=1 selft=0
XQ2[0] C2 VBG E2 AVSS npn13G2 Nx=1 selft=0
XQ3[0] C3 VBG E AVSS npn13G2 Nx=1 selft=0
XR1[0] E2 r1n[1] AVSS rppd w=2e-6 l=2e-6 m=1 b=0
XR1[1] r1n[1] E AVSS rppd w=2e-6 l=2e-6 m=1 b=0
XR2A[0] E r2n[1] AVSS rppd w=2e-6 l=2e-6 m=1 b=0
XR2A[1] r2n[1] R2P AVSS rppd w=2e-6 l=2e-6 m=1 b=0
XR2AP[0] R2P RS AVSS rppd w=2e-6 l=2e-6 m=1 b=0
XR2AP[1] R2P RS AVSS rppd w=2e-6 l=2e-6 m=1 b=0
XRSIL[0] RS rsn[1] AVSS rsil w=1e-6 l=4e-6 m=1 b=0
XRSIL[1] rsn[1] PT AVSS rsil w=1e-6 l=4e-6 m=1 b=0
.ends

.subckt vref_amp AVDD AVSS IBP VCP F1 F2 EAO
*.PININFO AVDD:B AVSS:B IBP:B VCP:B F1:B F2:B EAO:B
XRS1[1] AVDD S1_series[0] AVSS rppd w=2.5e-6 l=40e-6 m=1 b=0
XRS1[0] S1_series[0] S1 AVSS rppd w=2.5e-6 l=40e-6 m=1 b=0
XRS2[1] AVDD S2_series[0] AVSS rppd w=2.5e-6 l=40e-6 m=1 b=0
XRS2[0] S2_series[0] S2 AVSS rppd w=2.5e-6 l=40e-6 m=1 b=0
XMB1 F1 IBP S1 AVDD sg13_hv_pmos w=20u l=4u ng=1 m=1
XMB2 F2 IBP S2 AVDD sg13_hv_pmos w=20u l=4u ng=1 m=1
XMC1 EAO VCP F1 F1 sg13_hv_pmos w=5u l=1u ng=1 m=1
XMC2 DM VCP F2 F2 sg13_hv_pmos w=5u l=1u ng=1 m=1
XMM1 EAO DM AVSS AVSS sg13_hv_nmos w=20u l=20u ng=1 m=1
XMM2 DM DM AVSS AVSS sg13_hv_nmos w=20u l=20u ng=1 m=1
XCC[0] EAO AVSS cap_cmim w=60e-6 l=60e-6 m=1
.ends

.subckt vref_out AVDD AVSS EAO PG VREF VBG OB
XMN PG EAO AVSS AVSS sg13_hv_nmos w=80u l=1u ng=1 m=1
XRT[0] VREF rtn[1] AVSS rppd w=1e-6 l=8e-6 m=1 b=0
XRT[1] rtn[1] VBG AVSS rppd w=1e-6 l=8e-6 m=1 b=0
CW1 VREF AVSS 30f m=1
.ends
