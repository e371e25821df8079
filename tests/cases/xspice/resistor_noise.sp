Phase-domain closed loop with the filter resistor's own noise at 125 C

.temp 125

* Only r1 and rdc are noisy; the VCCS, VCVS and s_xfer blocks are not.
* rdc gives vctrl a DC path for the operating point.
vref ref 0 dc 0 ac 1
gpump 0 vctrl ref fb $pump_gain
c2 vctrl 0 $c2
r1 vctrl vc1 $r
c1 vc1 0 $c1
rdc vctrl 0 1e15
avco vctrl theta vco
.model vco s_xfer(num_coeff=[$vco_gain] den_coeff=[1 0])
edivide fb 0 theta 0 $inverse_divide

.control
set numdgt=10
noise v(theta) vref dec 50 $start $stop 1
print onoise_total onoise_total_r1 onoise_total_rdc
.endc
.end
