dividers bench: div16 and phasegen following the VCO at control = VDD

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vc vctrl 0 {vdd}
xvco VDD VSS vctrl out vco
xdut VDD VSS out fb div16
xphases VDD VSS out ph0 ph1 ph2 ph3 phasegen
C0 ph0 VSS {cload_phase}
C1 ph1 VSS {cload_phase}
C2 ph2 VSS {cload_phase}
C3 ph3 VSS {cload_phase}

* Kick the ring so that it cannot sit at its balanced operating point
.ic v(xvco.r1)=0

* The post takes the first 16 VCO edges as start-up and needs three fb edges after them,
* which at ss_cold (283 MHz) can take 225 ns, so we run 240 ns rather than 100. With a 20 ps
* ceiling f_vco_mhz stays within 0.05 % of the vco bench's f_vdd_mhz (10 ps) at every corner.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 240n 0 20p
wrdata dividers.txt v(out) v(fb) v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
