include = "tests/cases/crossings_run/rows.toml"

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_cold_hv"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
