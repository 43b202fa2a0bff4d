* lizard_vref top level (hand-written)

.subckt lizard_vref AVDD AVSS TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] VREF

* core and bias
xcore VBG F1 F2 C3 E PT AVSS vref_core
xbias AVDD AVSS VBG E IBP VCP C3 vref_bias

* error amplifier and output
xamp AVDD AVSS IBP VCP F1 F2 EAO vref_amp
xout AVDD AVSS EAO PG VREF VBG OB vref_out
xstart AVDD AVSS PG IBP vref_startup

* trim
xtrim PT
+ SEL[63] SEL[62] SEL[61] SEL[60] SEL[59] SEL[58] SEL[57] SEL[56]
+ SEL[55] SEL[54] SEL[53] SEL[52] SEL[51] SEL[50] SEL[49] SEL[48]
+ SEL[47] SEL[46] SEL[45] SEL[44] SEL[43] SEL[42] SEL[41] SEL[40]
+ SEL[39] SEL[38] SEL[37] SEL[36] SEL[35] SEL[34] SEL[33] SEL[32]
+ SEL[31] SEL[30] SEL[29] SEL[28] SEL[27] SEL[26] SEL[25] SEL[24]
+ SEL[23] SEL[22] SEL[21] SEL[20] SEL[19] SEL[18] SEL[17] SEL[16]
+ SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8]
+ SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0]
+ AVSS vref_trim
xdecode AVDD AVSS TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ SEL[63] SEL[62] SEL[61] SEL[60] SEL[59] SEL[58] SEL[57] SEL[56]
+ SEL[55] SEL[54] SEL[53] SEL[52] SEL[51] SEL[50] SEL[49] SEL[48]
+ SEL[47] SEL[46] SEL[45] SEL[44] SEL[43] SEL[42] SEL[41] SEL[40]
+ SEL[39] SEL[38] SEL[37] SEL[36] SEL[35] SEL[34] SEL[33] SEL[32]
+ SEL[31] SEL[30] SEL[29] SEL[28] SEL[27] SEL[26] SEL[25] SEL[24]
+ SEL[23] SEL[22] SEL[21] SEL[20] SEL[19] SEL[18] SEL[17] SEL[16]
+ SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8]
+ SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0]
+ vref_trimdec

* package-shift offset: value trim at the bottom of R_bot
xoffset OB
+ OSEL[15] OSEL[14] OSEL[13] OSEL[12] OSEL[11] OSEL[10] OSEL[9] OSEL[8]
+ OSEL[7] OSEL[6] OSEL[5] OSEL[4] OSEL[3] OSEL[2] OSEL[1] OSEL[0]
+ AVSS vref_offset
xoffsetdecode AVDD AVSS OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0]
+ OSEL[15] OSEL[14] OSEL[13] OSEL[12] OSEL[11] OSEL[10] OSEL[9] OSEL[8]
+ OSEL[7] OSEL[6] OSEL[5] OSEL[4] OSEL[3] OSEL[2] OSEL[1] OSEL[0]
+ vref_offsetdec

.ends lizard_vref
