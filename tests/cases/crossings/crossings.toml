# crossings of the crossings table's test
kind = "models"
kit = "sky130"

[[corner]]
name = "c1"
process = "sf"
vdd = 1.71
temp = -40
cap = "low"
res = "high"

[[corner]]
name = "c2"
process = "fs"
vdd = 1.89
temp = 85
cap = "high"
res = "low"

[[bench]]
name = "blk"
deck = "blk.sp"

[[bench]]
name = "other"
deck = "other.sp"
