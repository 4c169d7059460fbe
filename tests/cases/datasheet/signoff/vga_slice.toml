# ------------------------------------------------------------------------------
# vga_slice.toml -- second configuration of the datasheet test
# ------------------------------------------------------------------------------

kind = "analog"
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

[[spec]]
name   = "stage_gain"
figure = "slice.gain_error_db"
max    = 1.5
unit   = "dB"
about  = "extracted stage one, worst gain error"
