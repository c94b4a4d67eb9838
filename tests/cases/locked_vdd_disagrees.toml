kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_0v80"
process = "tt"
vdd = 1.6
temp = 25
