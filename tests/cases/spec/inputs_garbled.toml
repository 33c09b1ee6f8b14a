[converter]
bits = 10
ladder_bits = = 7
