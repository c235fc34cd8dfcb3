# limits of the crossings table's test: two locked corners and two rows
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "hot"
process = "ff"
vdd = 1.89
temp = 85
cap = "high"
res = "low"

[[spec]]
name = "gain"
figure = "blk.gain_db"
min = 8
unit = "dB"
about = "gain"

[[spec]]
name = "noise"
figure = "logic.failures"
max = 0
unit = "1"
about = "a bench with no crossing run"
