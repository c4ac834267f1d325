# Datasheet reader case: corners and limits, included by datasheet_config.toml
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {vin = [0.6, 0.9]}
about = "Unity-gain phase margin"

[[spec]]
name = "bias_error"
figure = "bias.bias_err_pct"
max = 10
unit = "%"
at = {vin = [0.6, 0.9]}
about = "Largest bias current error"

[[spec]]
name = "offset_untrimmed"
figure = "top.offset_raw_mv"
stretch = true
unit = "mV"
corners = ["tt", "ss_cold"]
samples = 2
about = "Input offset before trim (reported)"

[[spec]]
name = "model_settle"
figure = "model.settle_err_pct"
max = 15
unit = "%"
about = "Model settling time against the transistors"

[[spec]]
name = "model_yield"
figure = "yield.within_pct"
min = 99.5
unit = "%"
stretch = true
about = "Model: share of samples within 0.8 mV"
