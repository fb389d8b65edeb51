[[bench]]
name = "vco"
deck = "tests/cases/datasheet/vco.sp"

[[bench]]
name = "pump"
deck = "tests/cases/datasheet/pump.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["pfd", "vco"]

[[spec]]
name = "reset_delay_crossings"
figure = "pump.reset_delay_ps"
max = 400
unit = "ps"
at = {temp = [-40, 125]}
about = "reset delay at both ends of temperature"

[[spec]]
name = "dead_zone_crossings"
figure = "pump.deadzone_gain"
min = 0.8
about = "dead-zone gain at both ends of temperature"
at = {temp = [-40, 125]}
