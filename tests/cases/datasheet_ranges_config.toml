# Datasheet reader case: the load-range rows, and the benches of make load-sweep
name = "ranges"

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

[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "ring"
deck = "benches/ring.sp"

[[bench]]
name = "step_sweep"
deck = "benches/step_sweep.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[spec]]
name = "power"
figure = "power.power_uw"
max = 20
unit = "uW"
corners = ["tt"]
reason = "power at 1.2 V and 27 C"

[[spec]]
name = "range1_power"
figure = "power.power_uw"
max = 20
unit = "uW"
corners = ["tt"]
reason = "power at 1.2 V and 27 C"
at = {cload = "1n", load_range = 1}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {vin = [0.6, 0.9]}

[[spec]]
name = "range1_phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {cload = ["100p", "1n"], load_range = 1, vin = [0.6, 0.9]}

[[spec]]
name = "range1_gain_margin"
figure = "loop.gm_db"
min = 10
unit = "dB"
at = {cload = ["100p", "1n"], load_range = 1, vin = [0.6, 0.9]}

[[spec]]
name = "range0_ring"
figure = "ring.ring_mv"
max = 0.01
unit = "mV"
at = {cload = ["2p", "220p"], load_range = 0, vin = [0.6, 0.9]}

[[spec]]
name = "range1_ring"
figure = "ring.ring_mv"
max = 0.01
unit = "mV"
at = {cload = ["100p", "1n"], load_range = 1, vin = [0.6, 0.9]}

[[spec]]
name = "range0_step_overshoot"
figure = "step_sweep.overshoot_pct"
max = 10
unit = "%"
at = {cload = "220p", load_range = 0}

[[spec]]
name = "range0_step_settle"
figure = "step_sweep.step_settle_us"
max = 40
unit = "us"
at = {cload = ["2p", "220p"], load_range = 0}

[[spec]]
name = "range1_step_settle"
figure = "step_sweep.step_settle_us"
max = 40
unit = "us"
at = {cload = ["100p", "1n"], load_range = 1}
