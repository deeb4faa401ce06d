include = "tests/cases/datasheet_config/adc.limits.toml"

[library]
cells = ["bias", "buffer", "slice"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "slice"
layout = "build/slice/slice.gds"
schematic = ["spice/slice.spice"]

[[bench]]
name = "resolve"
deck = "tests/cases/datasheet_config/resolve.sp"

[[bench]]
name = "buffer_ac"
deck = "tests/cases/datasheet_config/buffer_ac.sp"

[[bench]]
name = "pd_current"
deck = "tests/cases/datasheet_config/pd_current.sp"

[[bench]]
name = "wake"
command = "python3 -m window_adc.wake"
cell = ["bias", "buffer", "slice"]

[[spec]]
name = "wake_codes"
figure = "wake.early_valid_codes"
max = 0
unit = "codes"
about = "VALID codes more than 1 code off"
