* lizard_vref: regulation loop gain and phase margin
* The loop is opened at EAO, between vref_amp and the driver of vref_out: a
* 1 GH inductor keeps the DC point and a 1 F capacitor injects the test signal.
* The wiring is that of cells/lizard_vref.spice with this one break.

vsupply AVDD 0 {vdd}

xcore VBG F1 F2 E PT 0 vref_core
xbias AVDD 0 VBG E IBP VCP vref_bias
xamp AVDD 0 IBP VCP F1 F2 EAO vref_amp
xout AVDD 0 EAOB PG VREF VBG vref_out
xstart AVDD 0 PG VBG vref_startup
xtrim PT
+ SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48
+ SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32
+ SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ 0 vref_trim
xdecode AVDD 0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48
+ SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32
+ SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ vref_trimdec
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
op
ac dec 40 10 1g
let gain = -v(EAO)/v(EAOB)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase when gain_db=0
let pm_deg = 180 + phase_ugf
print pm_deg
.endc
.end
