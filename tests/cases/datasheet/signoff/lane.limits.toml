# ============================================================================
# lane.limits.toml             Small limits file for the datasheet tests
# ============================================================================
kind = "models"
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

[[spec]]
name   = "prbs7_errors"
figure = "lane.errors"
max    = 0
unit   = "errors"
about  = "PRBS7 bit errors through the channel"

[[spec]]
name    = "eye_height_ss"
figure  = "lane.eye_height_mv"
min     = 120
unit    = "mV"
about   = "differential eye height at the slicer inputs"
corners = ["ss"]
reason  = "the eye is bound at the slow corner only"

[[spec]]
name    = "offset_trimmed"
figure  = "slicer.residual_offset_mv"
max     = 12
unit    = "mV"
about   = "worst residual offset after trim"
samples = 3
corners = ["tt", "ss", "ff"]

[[spec]]
name    = "offset_untrimmed"
figure  = "slicer.untrimmed_offset_mv"
unit    = "mV"
about   = "worst untrimmed offset, reported"
samples = 3
corners = ["tt", "ss", "ff"]
stretch = true

[[spec]]
name   = "model_eye_height_error"
figure = "lane.model_eye_height_error_pct"
max    = 20
unit   = "%"
about  = "model eye height against the transistor eye"

[[spec]]
name   = "jtol_errors"
figure = "model.jtol_errors"
max    = 0
unit   = "errors"
about  = "model errors in the jitter tolerance run (an estimate)"

[[spec]]
name    = "route_violations"
figure  = "flow.route_violations"
max     = 0
unit    = "violations"
about   = "routing violations after the flow"
corners = ["tt"]
reason  = "the flow script times its own corners"

[[spec]]
name    = "return_loss"
figure  = "frontend.return_loss_db"
unit    = "dB"
about   = "worst differential return loss, reported"
stretch = true

[[spec]]
name    = "energy_per_bit"
figure  = "lane.energy_pj_per_bit"
max     = 10
unit    = "pJ/bit"
about   = "lane supply energy per bit, stretch"
stretch = true
