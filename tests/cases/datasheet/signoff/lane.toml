# ============================================================================
# lane.toml                    Small lane configuration for the datasheet tests
# ============================================================================
include = "signoff/lane.limits.toml"

[[bench]]
name = "frontend"
deck = "benches/frontend.sp"

[[bench]]
name = "slicer"
deck = "benches/slicer.sp"

[[bench]]
name    = "model"
command = "python3 benches/lane.py model"

[[bench]]
name    = "lane"
command = "python3 benches/lane.py lane"

[[spec]]
name   = "ctle_out_cm"
figure = "frontend.out_cm_v"
min    = 1.05
max    = 1.35
unit   = "V"
about  = "output common mode"

[[spec]]
name   = "trim_step"
figure = "slicer.trim_step_mv"
max    = 2
unit   = "mV"
about  = "largest offset change between adjacent trim codes"

[[spec]]
name    = "trim_range"
figure  = "slicer.trim_range_mv"
min     = 40
unit    = "mV"
about   = "smaller side of the offset trim range"
samples = 3
corners = ["tt", "ss", "ff"]
