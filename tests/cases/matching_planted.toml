# Matching of the planted layouts of tests/cases/matching_layouts.py, read by layout/checks/matching.py

[devices]
M1 = {model = "sg13_hv_nmos", d = "da", g = "inn", s = "tail", w = 4.0, l = 1.0}
M2 = {model = "sg13_hv_nmos", d = "db", g = "inp", s = "tail", w = 4.0, l = 1.0}
M5 = {model = "sg13_hv_nmos", d = "dc", g = "ina", s = "tail2", w = 4.0, l = 1.0}
M6 = {model = "sg13_hv_nmos", d = "dd", g = "inb", s = "tail2", w = 4.0, l = 1.0}
M3 = {model = "sg13_hv_nmos", d = "bias", g = "bias", s = "vss", w = 6.0, l = 1.0}
M4 = {model = "sg13_hv_nmos", d = "mout", g = "bias", s = "vss", w = 6.0, l = 1.0}

[[pair]]
devices = ["M1", "M2"]
ring = "p"
units = [2, 2]

[[pair]]
devices = ["M5", "M6"]
ring = "p"

[[mirror]]
devices = ["M3", "M4"]
ring = "p"
