kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_n40C_0v80"
process = "tt"
vdd = 0.8
temp = 40
