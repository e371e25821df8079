vco bench: tuning curve, kvco at 200 MHz and control at VDD

* The VCO output is loaded by an estimate of the phasegen and div16 clock
* inputs (two static flops, four retiming flops through the star, one
* single-phase clocked flop and the star wiring) until those cells exist.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vc vctrl 0 0.4
xdut VDD VSS vctrl out vco
Cload out VSS 50f

* Kick the ring so that it cannot sit at its balanced operating point
.ic v(xdut.r1)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach vc 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter vc dc = $vc
  let control = $vc
  if control < 0.45
    tran 10p 400n 0 10p
  else
    if control < 0.65
      tran 10p 200n 0 10p
    else
      tran 10p 120n 0 10p
    end
  end
  wrdata vco_{$vc}.txt v(out) i(vdd)
  destroy all
end

* control at VDD, the fastest the dividers must follow
let supply = @vdd[dc]
alter vc dc = supply
tran 10p 120n 0 10p
wrdata vco_vdd.txt v(out) i(vdd)
.endc
.end
