# two corners and three rows
kind = "models"
models.no_liberty = "a dotted key at the top"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vbat = 3.6}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"
params = {vbat = 3.0}

[[spec]]
name = "max_output"
figure = "maxout.pout_dbm"
min = 10
unit = "dBm"

[[bench]]
name = "maxout"
deck = "benches/maxout.sp"

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
max = 5
samples = 20
statistic = "sigma"
unit = "mV"

[[spec]]
name = "harmonic_3"
figure = "maxout.h3_dbc"
max = -25
stretch = true
