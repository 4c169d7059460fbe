# ------------------------------------------------------------------------------
# lomar_vga.limits.toml -- rows of the datasheet test, round numbers
# ------------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.62
temp    = -20

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.98
temp    = 85

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

[[spec]]
name   = "wakeup"
figure = "frame.wake_us"
max    = 3
unit   = "us"
about  = "power-down release to settled output"

[[spec]]
name   = "gain_6db"
figure = "frame.gain_db_6"
min    = 4.5
max    = 7.5
unit   = "dB"
about  = "gain at the 6 dB setting"

[[spec]]
name   = "gain_12db"
figure = "frame.gain_db_12"
min    = 10.5
max    = 13.5
unit   = "dB"
about  = "gain at the 12 dB setting"

[[spec]]
name   = "gain_18db"
figure = "frame.gain_db_18"
min    = 16.5
max    = 19.5
unit   = "dB"
about  = "gain at the 18 dB setting"

[[spec]]
name   = "gain_24db"
figure = "frame.gain_db_24"
min    = 22.5
max    = 25.5
unit   = "dB"
about  = "gain at the 24 dB setting"

[[spec]]
name      = "offset"
figure    = "offset.offset_mv"
min       = -1
max       = 1
samples   = 30
statistic = "3sigma"
unit      = "mV"
about     = "residual offset, mean plus three sigma"
corners   = ["typical", "slow_cold", "fast_hot"]

[[spec]]
name      = "offset_stretch"
figure    = "offset.offset_mv"
min       = -0.3
max       = 0.3
samples   = 30
statistic = "3sigma"
stretch   = true
unit      = "mV"
about     = "stretch: residual offset, mean plus three sigma"
corners   = ["typical", "slow_cold", "fast_hot"]

[[spec]]
name   = "noise"
figure = "noise.vn_nv"
max    = 40
unit   = "nV/rtHz"
about  = "input noise at 100 kHz"

[[spec]]
name   = "cmfb_pm"
figure = "loops.cmfb_pm_deg"
min    = 55
unit   = "deg"
about  = "common-mode feedback phase margin"

[[spec]]
name    = "idd_active"
figure  = "supply.idd_active_ua"
max     = 300
unit    = "uA"
about   = "active supply current"
corners = ["typical"]

[[spec]]
name    = "idd_pd"
figure  = "supply.idd_pd_ua"
max     = 1
unit    = "uA"
about   = "power-down supply current"
corners = ["fast_hot"]

[[spec]]
name    = "linearity"
figure  = "linearity.nonlin_pct"
max     = 0.3
stretch = true
unit    = "%"
about   = "stretch: nonlinearity over 600 mVpp at 24 dB"

[[spec]]
name   = "model_gain"
figure = "model.gain_error_db"
max    = 0.3
unit   = "dB"
about  = "model against transistors at 24 dB"

[[spec]]
name   = "logic_bench"
figure = "logic.failures"
max    = 0
unit   = "checks"
about  = "sequencer bench against its reference model"
