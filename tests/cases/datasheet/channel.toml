include = "tests/cases/datasheet/channel.limits.toml"

[library]
cells = ["bias", "shaper_core", "trim_switch"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "shaper_core"
layout = "build/gds/shaper_core.gds"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "switch"
deck = "benches/switch.sp"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "no process corner"

[[spec]]
name = "switch_ron_spread"
figure = "switch.switch_ron_spread_ohm"
max = 115
unit = "ohm"
about = "switch spread"

[[spec]]
name = "extracted_psrr"
figure = "psrr.core_caps"
min = 1
about = "wiring capacitors"
