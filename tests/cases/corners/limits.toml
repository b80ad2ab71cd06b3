# corners test specification: rows of one bench with a min, a max, both, a stretch row and a one-corner row
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "alpha_gain"
figure = "alpha.gain_db"
min = 20
unit = "dB"

[[spec]]
name = "alpha_current"
figure = "alpha.current_ua"
min = 170
max = 230
unit = "uA"

[[spec]]
name = "alpha_noise"
figure = "alpha.noise_mv"
max = 5
unit = "mV"

[[spec]]
name = "alpha_spread"
figure = "alpha.spread_mv"
min = 50
stretch = true
unit = "mV"

[[spec]]
name = "alpha_offset_sf"
figure = "alpha.offset_mv"
max = 3
corners = ["sf"]
reason = "the offset is only specified with the skewed pair"
unit = "mV"

[[spec]]
name = "alpha_leak_ss"
figure = "alpha.leak_na"
max = 10
corners = ["ss"]
reason = "leakage is only specified hot"
unit = "nA"

[[spec]]
name = "beta_swing"
figure = "beta.swing_mv"
min = 200
unit = "mV"
