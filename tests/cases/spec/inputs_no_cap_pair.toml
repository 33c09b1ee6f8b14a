[converter]
bits = 10
ladder_bits = 7
vref = 2.5
vdd = 3.3
vddl = 1.8
conversion_rate = 250e3
clocks_per_conversion = 16
sample_clocks = 4

[column]
line_capacitance = 1e-12
pixel_bias_current = 5e-6
sampling_window = 0.8e-6
slices_per_bank = 8
columns_per_sensor = 2000
mismatch_samples = 40
