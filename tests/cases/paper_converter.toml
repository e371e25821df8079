# The offset example of the paper, section III.H: 10-bit noise, fs = 3.6 GHz,
# 6 MHz channels, four slices, 1 bit of margin; f_max as in section III.F

noise_bits = 10
slices = 4
fs = 3.6e9
f_max = 1e9
channel_bw = 6e6
f_ref = 225e6
divide = 16
offset_margin_bits = 1

[shares]
static_skew_ps = 0.5
periodic_ps = 0.1
