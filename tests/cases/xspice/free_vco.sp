Free-running XSPICE VCO with white noise on its control

vcontrol quiet 0 $v_lock
vnoise control quiet $noise
avco control vco oscillator
.model oscillator d_osc(cntl_array=[$control_low $control_high] freq_array=[$frequency_low $frequency_high]
+ duty_cycle=0.5 init_phase=180.001)
aquarter vco quarter quarter
.model quarter d_fdiv(div_factor=4 high_cycles=2 i_count=1 rise_delay=1e-12 fall_delay=1e-12)

.options seed=$seed

.control
tran 1n $horizon
eprint vco > vco_edges.txt
eprint quarter > quarter_edges.txt
.endc
.end
