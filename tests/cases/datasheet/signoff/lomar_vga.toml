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
