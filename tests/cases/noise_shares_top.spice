* noise shares test case: the top level, three blocks
.subckt lizard_vref AVDD AVSS VREF
xcore VBG F1 F2 C3 E PT AVSS vref_core
xamp AVDD AVSS IBP VCP F1 F2 EAO vref_amp
xout AVDD AVSS EAO PG VREF VBG OB vref_out
.ends lizard_vref
