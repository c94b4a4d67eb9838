kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_n40C_0v50"
process = "tt"
vdd = 0.5
temp = -40

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
