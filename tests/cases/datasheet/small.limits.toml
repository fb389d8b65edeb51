# Datasheet test configuration: corners and limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "range_high"
figure = "vco.fmax_mhz"
min = 900
unit = "MHz"
about = "highest frequency"

[[spec]]
name = "static_phase"
figure = "pump.spe_max_ps"
max = 150
unit = "ps"
about = "static phase error"

[[spec]]
name = "static_phase_mismatch"
figure = "pump.spe_max_ps"
max = 150
unit = "ps"
samples = 3
about = "static phase error with mismatch"

[[spec]]
name = "ref_spur"
figure = "model.ref_spur_dbc"
max = -30
unit = "dBc"
corners = ["ss"]
reason = "the slow corner only"
about = "reference spur"

[[spec]]
name = "cold_start"
figure = "model.coldstart_us"
max = 30
unit = "us"
about = "cold start"

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
max = 16
unit = "mW"
corners = ["tt"]
reason = "one run of the flow"
about = "logic power"
