[converter]
bits = 10
ladder_bits = 7
ladder_bitz = 7
vref = 2.5
vdd = 3.3
vddl = 1.8
conversion_rate = 250e3
clocks_per_conversion = 16
sample_clocks = 4
