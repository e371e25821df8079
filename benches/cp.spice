cp bench: UP and DN currents over the control range, pulsed charge and supply

* The bias cell has a supply of its own so that the VDD source carries the pump's current alone
Vdd VDD 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss VSS 0 0
xbias vdd_bias VSS nbias bias

* UP and DN overlap for 200 ps with 50 ps edges, as the PFD's reset pulse in lock.
* skew_ps moves both edges of upb and dnb against up and dn (negative: complements early).
.param skew_ps=0 skew={skew_ps*1p}
Vup up 0 dc 0 pwl(0 0 5n 0 5.05n {vdd} 5.2n {vdd} 5.25n 0)
Vupb upb 0 dc {vdd} pwl(0 {vdd} {5n+skew} {vdd} {5.05n+skew} 0 {5.2n+skew} 0 {5.25n+skew} {vdd})
Vdn dn 0 dc 0 pwl(0 0 5n 0 5.05n {vdd} 5.2n {vdd} 5.25n 0)
Vdnb dnb 0 dc {vdd} pwl(0 {vdd} {5n+skew} {vdd} {5.05n+skew} 0 {5.2n+skew} 0 {5.25n+skew} {vdd})
Vc vctrl 0 0.9
xdut VDD VSS nbias up upb dn dnb vctrl cp

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let supply = @vdd[dc]

* UP alone, DN alone, then both idle; i(vc) is the pump's current into vctrl
alter vup dc = supply
alter vupb dc = 0
dc vc 0.4 1.4 0.05
wrdata cp_up.txt i(vc)
destroy all
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
dc vc 0.4 1.4 0.05
wrdata cp_dn.txt i(vc)
destroy all
alter vdn dc = 0
alter vdnb dc = supply
dc vc 0.4 1.4 0.05
wrdata cp_idle.txt v(xdut.idle) i(vc) i(vdd)
destroy all

* One reference period around a pair of pulses at each end and the middle of the range,
* with exact complements and with them 20 ps early and late. The default reltol leaves
* the charge up to 30 % off on a 20 ps ceiling; 1e-4 holds it within 5 % of a 1 ps run
* and costs a third of a 2 ps run. reset drops the option, so it is set after each reset.
foreach skew 0 -20 20
  alterparam skew_ps = $skew
  reset
  option reltol=1e-4
  foreach vc 0.4 0.9 1.4
    alter vc dc = $vc
    tran 10p 80n 0 20p
    wrdata cp_pulse_{$vc}_{$skew}.txt i(vc)
    destroy all
  end
end
.endc
.end
