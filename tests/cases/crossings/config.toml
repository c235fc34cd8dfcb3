# configuration of the crossings table's test
include = "limits.toml"

[[spec]]
name = "current"
figure = "blk.i_ua"
max = 5
unit = "uA"
about = "a max row; blk prints two values at c2"

[[spec]]
name = "current_spread"
figure = "blk.i_ua"
samples = 20
corners = ["tt"]
reason = "samples"
statistic = "sigma/mean"
max = 0.025
unit = "1"
about = "a sampled row"

[[spec]]
name = "top"
figure = "blk.f_top_ghz"
min = 4.12
corners = ["hot"]
reason = "the MIM-high corner"
unit = "GHz"
about = "judged at the MIM-high crossings"

[[spec]]
name = "nf_stretch"
figure = "blk.nf_db"
max = 2
stretch = true
unit = "dB"
about = "a stretch row"
