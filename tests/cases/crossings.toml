# Crossings of passives against transistors, for make crossings: the macro's configuration with two more corners.
include = "signoff/agofloat.toml"
name = "crossings"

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
