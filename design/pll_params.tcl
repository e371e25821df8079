# Hand-calculated VCO sizes (doc/vco.rst); to be replaced by the output of mach-skew size
# Lengths and widths in um

# V-to-I converter
set vco_vi_w 2.0
set vco_vi_l 0.5
set vco_rdeg_l 4.0
set vco_floor_w 0.42
set vco_floor_l 12.0

# bias mirrors
set vco_pmir_w 2.0
set vco_pmir_l 1.0
set vco_nmir_w 1.0
set vco_nmir_l 1.0

# ring stage
set vco_ps_w 2.4
set vco_ps_l 1.0
set vco_pi_w 2.0
set vco_ni_w 1.0
set vco_inv_l 0.3
set vco_ns_w 1.2
set vco_ns_l 1.0

# output buffer
set vco_b1p_w 1.0
set vco_b1n_w 0.5
set vco_b2p_w 2.0
set vco_b2n_w 1.0
set vco_buf_l 0.15
