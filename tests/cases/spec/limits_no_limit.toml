kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 3.3
temp = 85

[[spec]]
name = "inl"
figure = "linearity.inl_max_lsb"
max = 1.0
unit = "LSB"

[[spec]]
name = "dnl"
figure = "linearity.dnl_max_lsb"
unit = "LSB"
