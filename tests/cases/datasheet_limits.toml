# ------------------------------------------------------------------------------
# datasheet_limits.toml: locked rows of the datasheet test configuration
# ------------------------------------------------------------------------------
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "peak"
figure = "trim.f_peak_ghz"
min = 3.88
max = 4.12
unit = "GHz"
about = "gain peak"

[[spec]]
name = "peak_reversed"
figure = "trim.f_peak_ghz"
min = 3.88
max = 4.12
unit = "GHz"
about = "gain peak, corners written in the other order"

[[spec]]
name = "peak_low"
figure = "trim.f_peak_ghz"
min = 3.88
max = 4.12
unit = "GHz"
about = "gain peak, nearer the bottom of its window"

[[spec]]
name = "gain"
figure = "trim.gain_4g_db"
min = 8
unit = "dB"
about = "gain at 4.0 GHz"

[[spec]]
name = "gain_reversed"
figure = "trim.gain_4g_db"
min = 8
unit = "dB"
about = "gain at 4.0 GHz, corners written in the other order"

[[spec]]
name = "noise"
figure = "trim.nf_4g_db"
max = 5.5
unit = "dB"
about = "noise figure"

[[spec]]
name = "noise_reversed"
figure = "trim.nf_4g_db"
max = 5.5
unit = "dB"
about = "noise figure, corners written in the other order"

[[spec]]
name = "mismatch"
figure = "trim.code_err_lsb"
max = 1
samples = 3
corners = ["tt"]
reason = "mismatch samples at typical"
unit = "LSB"
about = "code error, every sample"

[[spec]]
name = "model_fc"
figure = "model.fc_err_pct"
max = 1.5
unit = "%"
about = "model against the transistors"

[[spec]]
name = "noise_stretch"
figure = "trim.nf_4g_db"
max = 2.0
stretch = true
unit = "dB"
about = "noise figure, stretch"
