# ------------------------------------------------------------------------------
# config.toml    small configuration for the datasheet tests
# ------------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 25

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 85

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 3.6
temp    = -40

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name   = "ugb"
figure = "ac.ugb_mhz"
min    = 40
unit   = "MHz"
about  = "Open-loop unity-gain bandwidth"

[[spec]]
name   = "hd3"
figure = "hd3.hd3_dbc"
max    = -66
unit   = "dBc"
about  = "HD3 at three input CMs"

[[spec]]
name    = "trimmed_offset"
figure  = "trim.offset_mv"
max     = 1.5
unit    = "mV"
samples = 3
corners = ["tt", "ss_hot"]
reason  = "two corners cover the rest"
about   = "Largest |offset| after trim"

[[spec]]
name      = "untrimmed_offset_sigma"
figure    = "trim.untrimmed_mv"
stretch   = true
samples   = 3
statistic = "sigma"
unit      = "mV"
about     = "Untrimmed offset, sigma over samples"

[[spec]]
name    = "model_hd3"
figure  = "model.hd3_error_db"
max     = 3
unit    = "dB"
corners = ["tt"]
reason  = "typical only"
about   = "Model HD3 against transistors"
