kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 2.97
temp = 100
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "cold"
process = "ff"
vdd = 3.63
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "charge"
figure = "charge.q_fc"
min = -10
max = 10
unit = "fC"
at = { vout = [0.7, 2.3] }
about = "net charge per cycle | in phase"

[[spec]]
name = "charge_small"
figure = "charge.q_fc"
min = -5
max = 5
unit = "fC"
stretch = true
at = { vout = [0.7, 2.3] }
about = "net charge within 5 fC"

[[spec]]
name = "charge_mc"
figure = "charge.q_fc"
min = -10
max = 10
unit = "fC"
samples = 30
statistic = "3sigma"
at = { vout = [0.7, 2.3] }
about = "net charge over mismatch samples"

[[spec]]
name = "charge_typical"
figure = "charge.q_fc"
min = -10
max = 10
unit = "fC"
corners = ["typical"]
reason = "typical only"
at = { vout = [0.7, 2.3] }
about = "net charge at typical"
