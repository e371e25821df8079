Phase-domain open loop: pump, R C1 C2 filter, s_xfer VCO and divider

* phase error in rad drives I_cp / 2 pi into the filter
vdetector detector 0 dc 0 ac 1
gpump 0 vctrl detector 0 $pump_gain

* filter, with a DC path for the operating point only
c2 vctrl 0 $c2
r1 vctrl vc1 $r
c1 vc1 0 $c1
rdc vctrl 0 1e15

* VCO phase in rad (s in rad/s) and the divider
avco vctrl theta vco
.model vco s_xfer(num_coeff=[$vco_gain] den_coeff=[1 0])
edivide fb 0 theta 0 $inverse_divide

.control
ac dec 100 $start $stop
wrdata open_loop.txt v(fb)
.endc
.end
