kind = "models"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "settle"
figure = "settle.settle_ns"
max = 400
unit = "ns"

[[spec]]
name = "power"
figure = "supply.active_uw"
stretch = true
unit = "uW"

[[spec]]
name = "pd"
figure = "supply.pd_na"
max = 200
unit = "nA"
