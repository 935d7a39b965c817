include = "signoff/rajo.toml"
name = "rajo-crossings"

[[corner]]
name = "ff_cold_low"
process = "ff"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_hot_typ"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
