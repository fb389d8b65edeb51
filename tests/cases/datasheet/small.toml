# Datasheet test configuration
include = ["tests/cases/datasheet/small.limits.toml", "tests/cases/datasheet/small_parts.toml"]

[library]
cells = ["pfd", "vco"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "vco"
layout = "build/layout/vco.gds"
extracted = "build/extracted/vco_merged.spice"
