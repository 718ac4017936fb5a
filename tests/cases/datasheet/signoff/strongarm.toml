# ============================================================================
# strongarm.toml               Small slicer configuration for the datasheet tests
# ============================================================================
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 95

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = -40

[[bench]]
name = "strongarm"
deck = "benches/strongarm.sp"

[[spec]]
name   = "decision_time"
figure = "strongarm.decision_ps"
max    = 450
unit   = "ps"
about  = "clock to first output at vdd/2 for a 20 mV input"
