# Hand-calculated VCO sizes (doc/vco.rst); mach-skew size will write this file
# Widths and lengths in um

# VCO
set vco_pi_w 24.0
set vco_pi_nf 4
set vco_ni_w 12.0
set vco_ni_nf 2
set vco_inv_l 0.15
set vco_vi_w 24.0
set vco_vi_nf 4
set vco_vi_l 0.5
set vco_rdeg_l 2.4
set vco_floor_w 3.0
set vco_floor_l 2.0
set vco_rfloor_l 0.8
set vco_cap_w 8.6
set vco_cap_nf 2
set vco_cap_l 2.0
set vco_b1p_w 2.0
set vco_b1n_w 1.0
set vco_b2p_w 4.0
set vco_b2n_w 2.0
set vco_buf_l 0.15

# bias
set bias_res_l 16.25
set bias_res_pieces 4
set bias_diode_w 1.7
set bias_diode_l 1.0
set bias_diode_nf 2
set bias_cap_w 16.0
set bias_cap_l 6.0
set bias_cap_nf 3

# charge pump
set cp_dn_w 5.6
set cp_dn_l 2.0
set cp_dn_fingers 4
set cp_up_w 12.0
set cp_up_l 1.0
set cp_up_fingers 10
set cp_ncas_w 4.0
set cp_ncas_l 0.5
set cp_ncas_fingers 4
set cp_pcas_w 6.0
set cp_pcas_l 0.35
set cp_pcas_fingers 4
set cp_nswitch_w 4.0
set cp_nswitch_l 0.15
set cp_pswitch_w 8.0
set cp_pswitch_l 0.15
set cp_bias_sink_w 2.5
set cp_pcas_diode_w 0.42
set cp_pcas_diode_l 0.5
set cp_ncas_diode_w 0.5
set cp_ncas_diode_l 1.0
set cp_buf_ntail_w 5.1
set cp_buf_ptail_fingers 2
set cp_buf_npair_w 4.0
set cp_buf_npair_l 0.5
set cp_buf_npair_fingers 2
set cp_buf_nload_w 4.0
set cp_buf_nload_l 1.0
set cp_buf_ppair_w 4.0
set cp_buf_ppair_l 0.35
set cp_buf_ppair_fingers 4
set cp_buf_pload_w 4.0
set cp_buf_pload_l 0.35
set cp_buf_pload_fingers 4

# loop filter
set lpf_unit_um 20.0
set lpf_c1_units 79
set lpf_c2_units 6
set lpf_res_l 8.28
set lpf_res_pieces 1
