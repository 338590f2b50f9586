# corners of the reader tests

[[corner]]
name = "hot"  # slow and hot
process = "ss"
vdd = 3.0
temp = 100
note = "run # 2"

[[spec]]
name = "other"
vdd = 9.9

[[corner]]
name = "cold"
process = "ff"
vdd = 3.6
temp = -40
