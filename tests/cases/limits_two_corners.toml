# two corners of signoff/channel.limits.toml, for the tables of a limits file (tests/test_tables_subset.py)
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 1.575
temp = 85
res = "low"
cap = "low"
