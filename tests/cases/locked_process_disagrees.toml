kind = "models"
kit = "sky130hd"

[[corner]]
name = "ss_100C_1v60"
process = "ff"
vdd = 1.6
temp = 100
