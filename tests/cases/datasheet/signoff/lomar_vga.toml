# ------------------------------------------------------------------------------
# lomar_vga.toml -- configuration of the datasheet test
# ------------------------------------------------------------------------------

include = "signoff/lomar_vga.limits.toml"

[[spec]]
name   = "noise_hot"
figure = "noise.vn_nv"
max    = 40
unit   = "nV/rtHz"
at     = {temp = [85]}
about  = "input noise again at 85 C"

[[spec]]
name    = "linearity_span"
figure  = "linearity.span_mv"
min     = 600
stretch = true
unit    = "mV"
about   = "stretch: output span of the linearity staircase at 24 dB"
