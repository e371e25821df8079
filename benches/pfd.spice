pfd bench: up and dn pulse widths and complement skew, with the pump's switches as the load

Vdd VDD 0 {vdd}
Vss VSS 0 0
xdut VDD VSS ref fb up upb dn dnb pfd

* the pump as the cp bench drives it, vctrl held mid-range
xbias VDD VSS nbias bias
xpump VDD VSS nbias up upb dn dnb vctrl cp
Vc vctrl 0 0.9

* A 200 MHz reference, so that the five cases fit in 32 ns. One warm-up cycle, then fb
* against ref at each offset in turn (positive: fb late, up the longer pulse).
.param period=5n first=2n edge=100p high={period/2-edge}
.param offset1=0 offset2=50p offset3=-50p offset4=1n offset5=-1n
Vref ref 0 pulse(0 {vdd} {first} {edge} {edge} {high} {period})
Vfb fb 0 pwl(0 0
+ {first} 0 {first+edge} {vdd} {first+period/2} {vdd} {first+period/2+edge} 0
+ {first+period+offset1} 0 {first+period+offset1+edge} {vdd}
+ {first+1.5*period+offset1} {vdd} {first+1.5*period+offset1+edge} 0
+ {first+2*period+offset2} 0 {first+2*period+offset2+edge} {vdd}
+ {first+2.5*period+offset2} {vdd} {first+2.5*period+offset2+edge} 0
+ {first+3*period+offset3} 0 {first+3*period+offset3+edge} {vdd}
+ {first+3.5*period+offset3} {vdd} {first+3.5*period+offset3+edge} 0
+ {first+4*period+offset4} 0 {first+4*period+offset4+edge} {vdd}
+ {first+4.5*period+offset4} {vdd} {first+4.5*period+offset4+edge} 0
+ {first+5*period+offset5} 0 {first+5*period+offset5+edge} {vdd}
+ {first+5.5*period+offset5} {vdd} {first+5.5*period+offset5+edge} 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* The crossings are interpolated between time points, so the ceiling sets their error.
* On the extracted cells at tt, 5 ps moved complement_skew_ps by 0.04 ps against a 2 ps
* ceiling, at half the CPU time, and 10 ps moved it by 0.47 ps.
tran 1p 32n 0 5p
wrdata pfd.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.endc
.end
