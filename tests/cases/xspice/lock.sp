XSPICE charge-pump loop: three-state PFD, pump, R C1 C2 filter, d_osc and d_fdiv

* reference edges, written by the test
aref [ref] reference
.model reference d_source(input_file="ref.txt")

* PFD
apull high pullup
.model pullup d_pullup(load=0)
aup high ref NULL reset up NULL flop
adown high fb NULL reset down NULL flop
.model flop d_dff(clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
areset [up down] reset delay
.model delay d_and(rise_delay=$reset_delay fall_delay=1e-12)

* pump
* The bridge edges are kept at the 1 ps minimum. The analog solver puts no
* time point at the end of a ramp, and with 10 ps ramps close to half the
* charge of a 5 ps net pulse was lost, which made the loop nonlinear near lock.
abridge [up down] [up_v down_v] switch
.model switch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12)
gup 0 vctrl up_v 0 $up
gdown vctrl 0 down_v 0 $down

* filter
c2 vctrl 0 $c2
r1 vctrl vc1 $r
c1 vc1 0 $c1
.ic v(vctrl)=$preset v(vc1)=$preset

* VCO and dividers
* d_osc reads its control once a half-cycle, which is fine here because the
* filter pole (tens of ns) is far slower than the 2.5 ns half-period.
* An initial phase just past 180 degrees puts the 16th rising edge, and so
* the first fb edge, 16 periods after time zero; 180 exactly gives an edge
* at time zero.
vnoise control vctrl $noise
avco control vco oscillator
.model oscillator d_osc(cntl_array=[$control_low $control_high] freq_array=[$frequency_low $frequency_high]
+ duty_cycle=0.5 init_phase=180.001)
adivide vco fb divider
.model divider d_fdiv(div_factor=$divide high_cycles=$half_divide i_count=1 rise_delay=1e-12 fall_delay=1e-12)
aquarter vco quarter quarter
.model quarter d_fdiv(div_factor=4 high_cycles=2 i_count=1 rise_delay=1e-12 fall_delay=1e-12)

.options seed=$seed

* No uic: d_osc reads its control at time zero, and only the operating
* point holds vctrl at its .ic value by then.
.control
tran 1n $horizon
eprint ref > ref_edges.txt
eprint fb > fb_edges.txt
eprint vco > vco_edges.txt
eprint quarter > quarter_edges.txt
.endc
.end
