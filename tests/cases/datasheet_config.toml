# datasheet test case: a small configuration
include = "corners.toml"

[[spec]]
name = "vref_mid"
figure = "vref.vref_mv"
min = 1197
max = 1203
unit = "mV"
corners = ["tt"]
about = "VREF at mid-code"

[[spec]]
name = "drift"
figure = "drift.tc_ppm"
max = 50
unit = "ppm/C"
about = "box method, -20 to 85 C"

[[spec]]
name = "drift_stretch"
figure = "drift.tc_ppm"
max = 25
unit = "ppm/C"
stretch = true

[[spec]]
name = "psrr"
figure = "psrr.psrr_10k_db"
min = 40
unit = "dB"
about = "AVDD to VREF rejection at 10 kHz"

[[spec]]
name = "untrimmed_3sigma"
figure = "vref.vref_mv"
samples = 3
statistic = "sigma"
max = 8.333
unit = "mV"
about = "sigma of the untrimmed VREF"

[[spec]]
name = "trimmed_seeds"
figure = "trim.error_mv"
samples = 3
min = -1.0
max = 1.0
unit = "mV"
about = "mean |VREF - 1.200 V| after the trim, every seed"

[[spec]]
name = "model_drift"
figure = "model.tc_ppm"
max = 50
unit = "ppm/C"
about = "drift of the model"

[[spec]]
name = "model_agreement"
figure = "model.agree_mv"
max = 1.5
unit = "mV"
about = "model against transistors"
