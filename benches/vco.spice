vco bench: tuning curve, kvco at 200 MHz and control at VDD

* The dividers load the output from a supply of their own, so that i(vdd) stays the VCO's current
Vdd VDD 0 {vdd}
Vload vdd_load 0 {vdd}
Vss VSS 0 0
Vc vctrl 0 0.4
xdut VDD VSS vctrl out vco
xdiv vdd_load VSS out fb div16
xphases vdd_load VSS out ph0 ph1 ph2 ph3 phasegen
C0 ph0 VSS {cload_phase}
C1 ph1 VSS {cload_phase}
C2 ph2 VSS {cload_phase}
C3 ph3 VSS {cload_phase}

* Kick the ring so that it cannot sit at its balanced operating point
.ic v(xdut.r1)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* Each run is just long enough for 8 settled periods after the 10 ns start-up at the
* slowest corner (ss_cold stays under 160 MHz up to 0.95 V), because the dividers' 188
* transistors cost eight times the VCO's own.
foreach vc 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter vc dc = $vc
  let control = $vc
  if control < 0.95
    tran 10p 110n 0 10p
  else
    tran 10p 80n 0 10p
  end
  wrdata vco_{$vc}.txt v(out) i(vdd)
  destroy all
end

* control at VDD, the fastest the dividers must follow
let supply = @vdd[dc]
alter vc dc = supply
tran 10p 60n 0 10p
wrdata vco_vdd.txt v(out) i(vdd)
.endc
.end
