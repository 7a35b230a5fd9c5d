kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "mirror_ratio_error"
figure = "mirror.ratio_error_pct"
min = -1
max = 1
unit = "%"

[[spec]]
name = "mirror_ratio_sigma"
figure = "mirror.ratio_error_pct"
samples = 40
statistic = "sigma"
max = 0.5
unit = "%"
stretch = true
