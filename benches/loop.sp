* lizard_vref: regulation loop gain and phase margin
* The loop is opened at EAO, between vref_amp and the driver of vref_out: a
* 1 GH inductor keeps the DC point and a 1 F capacitor injects the test signal.
* The wiring is that of cells/lizard_vref.spice with this one break.

vsupply AVDD 0 {vdd}

* start guess of the operating point at mid-code; its temperature is the run's own, below
.param guess_code=32 guess_offset=8 guess_supply={vdd} guess_temp=27
.include benches/loop_guess.spice

xcore VBG F1 F2 C3 E PT 0 vref_core
xbias AVDD 0 VBG E IBP VCP C3 vref_bias
xamp AVDD 0 IBP VCP F1 F2 EAO vref_amp
xout AVDD 0 EAOB PG VREF VBG OB vref_out
xstart AVDD 0 PG IBP vref_startup
xtrim PT
+ SEL[63] SEL[62] SEL[61] SEL[60] SEL[59] SEL[58] SEL[57] SEL[56] SEL[55] SEL[54] SEL[53] SEL[52] SEL[51] SEL[50] SEL[49] SEL[48]
+ SEL[47] SEL[46] SEL[45] SEL[44] SEL[43] SEL[42] SEL[41] SEL[40] SEL[39] SEL[38] SEL[37] SEL[36] SEL[35] SEL[34] SEL[33] SEL[32]
+ SEL[31] SEL[30] SEL[29] SEL[28] SEL[27] SEL[26] SEL[25] SEL[24] SEL[23] SEL[22] SEL[21] SEL[20] SEL[19] SEL[18] SEL[17] SEL[16]
+ SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8] SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0]
+ 0 vref_trim
xdecode AVDD 0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SEL[63] SEL[62] SEL[61] SEL[60] SEL[59] SEL[58] SEL[57] SEL[56] SEL[55] SEL[54] SEL[53] SEL[52] SEL[51] SEL[50] SEL[49] SEL[48]
+ SEL[47] SEL[46] SEL[45] SEL[44] SEL[43] SEL[42] SEL[41] SEL[40] SEL[39] SEL[38] SEL[37] SEL[36] SEL[35] SEL[34] SEL[33] SEL[32]
+ SEL[31] SEL[30] SEL[29] SEL[28] SEL[27] SEL[26] SEL[25] SEL[24] SEL[23] SEL[22] SEL[21] SEL[20] SEL[19] SEL[18] SEL[17] SEL[16]
+ SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8] SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0]
+ vref_trimdec
xoffset OB
+ OSEL[15] OSEL[14] OSEL[13] OSEL[12] OSEL[11] OSEL[10] OSEL[9] OSEL[8]
+ OSEL[7] OSEL[6] OSEL[5] OSEL[4] OSEL[3] OSEL[2] OSEL[1] OSEL[0]
+ 0 vref_offset
xoffsetdecode AVDD 0 OFFSET3 OFFSET2 OFFSET1 OFFSET0
+ OSEL[15] OSEL[14] OSEL[13] OSEL[12] OSEL[11] OSEL[10] OSEL[9] OSEL[8]
+ OSEL[7] OSEL[6] OSEL[5] OSEL[4] OSEL[3] OSEL[2] OSEL[1] OSEL[0]
+ vref_offsetdec
* OFFSET code 8
voffset3 OFFSET3 0 {vdd}
voffset2 OFFSET2 0 0
voffset1 OFFSET1 0 0
voffset0 OFFSET0 0 0
vtrim5 TRIM5 0 {vdd}
vtrim4 TRIM4 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

* loop break
lbreak EAO EAOB 1G
cbreak EAOB inject 1
vinject inject 0 dc 0 ac 1

* reference buffer input pair, about 0.5 pF
xload1 0 VREF 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload2 0 VREF 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
alterparam guess_temp=$temp
reset
op
* DC point of the closed loop, for the record
let vref_mv = 1000*v(VREF)
print vref_mv
ac dec 40 10 1g
let gain = -v(EAO)/v(EAOB)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
wrdata loop_curve.txt gain_db phase
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase when gain_db=0
let pm_deg = 180 + phase_ugf
print pm_deg
.endc
.end
