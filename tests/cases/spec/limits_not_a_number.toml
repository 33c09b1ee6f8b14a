kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 3.3
temp = 85

[[spec]]
name = "dnl"
figure = "linearity.dnl_max_lsb"
max = "0.5"
unit = "LSB"
