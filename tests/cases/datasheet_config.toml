# small configuration for the datasheet table
include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["ota1", "trimdac", "ota2"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "ota1"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "settle"
deck = "tests/cases/datasheet_mixed.sp"

[[bench]]
name = "stab_ota2"
deck = "tests/cases/datasheet_plain.sp"

[[bench]]
name = "switch"
deck = "tests/cases/datasheet_kit.sp"

[[bench]]
name = "core"
command = "python3 core.py"
cell = ["ota1"]

[[bench]]
name = "model_sndr"
command = "python3 benches/model_sndr.py"
cell = ["ota1", "trimdac", "ota2"]

[[spec]]
name = "gain_ota2"
figure = "stab_ota2.dc_gain_db"
min = 50
unit = "dB"
about = "ota2 DC gain | open loop"

[[spec]]
name = "switch_settling"
figure = "switch.switch_taus_min"
min = 10
unit = "tau"
about = "Time constants of the slowest switch"

[[spec]]
name = "core_errors"
figure = "core.errors"
max = 0
unit = "count"
about = "Core errors"

[[spec]]
name = "offset_untrimmed"
figure = "settle.offset_uv"
stretch = true
unit = "uV"
about = "Untrimmed offset, printed"

[[spec]]
name = "dr_stretch"
figure = "model_sndr.dr_db"
min = 92
unit = "dB"
stretch = true
about = "Dynamic range, model"
