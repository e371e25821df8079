# Hand-calculated VCO sizes (doc/vco.rst); mach-skew size will write this file
# Widths and lengths in um

# V-to-I converter and floor current
set vco_vi_w 2.0
set vco_vi_l 0.5
set vco_rdeg_l 6.0
set vco_floor_w 0.42
set vco_floor_l 15.0

# bias mirrors
set vco_pdiode_w 4.0
set vco_pmir_w 8.0
set vco_pmir_l 0.5
set vco_nmir_w 1.0
set vco_nmir_l 0.5

# ring stage
set vco_ps_w 8.0
set vco_ps_l 0.5
set vco_pi_w 1.0
set vco_ni_w 0.5
set vco_inv_l 0.15
set vco_ns_w 1.0
set vco_ns_l 0.5

# output buffer
set vco_b1p_w 1.0
set vco_b1n_w 0.5
set vco_b2p_w 2.0
set vco_b2n_w 1.0
set vco_buf_l 0.15
