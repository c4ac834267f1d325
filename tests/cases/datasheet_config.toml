# Datasheet reader case: benches and own rows
include = "tests/cases/datasheet_limits.toml"
name = "case"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "top"
deck = "benches/top.sp"

[[bench]]
name = "rules"
command = "python3 layout/rules.py build/gds/alcub_ota.gds"
no_corners = "geometry"

[[spec]]
name = "latchup_tie_distance"
figure = "rules.lu_b_violations"
max = 0
corners = ["tt"]
reason = "geometry"
about = "LU.b violations"
