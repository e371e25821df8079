hold bench: the single-phase clocked flops of the PFD and div16 with their clocks stopped

Vdd VDD 0 {vdd}
Vss VSS 0 0

* PFD
xpfd VDD VSS ref fb up upb dn dnb pfd

* Each hold is 80 ns. In order: a pair of edges to set the state, the pair that gives the
* normal pulses, ref alone (up held with ref low, then high, until fb comes), both low
* after the reset, a pair held high, a pair, fb alone as ref was, and a last pair.
.param hold=80n edge=100p
Vref ref 0 pwl(0 0
+ 2n 0 {2n+edge} {vdd} 4n {vdd} {4n+edge} 0
+ 8n 0 {8n+edge} {vdd} 10n {vdd} {10n+edge} 0
+ 14n 0 {14n+edge} {vdd} 16n {vdd} {16n+edge} 0
+ {16n+hold} 0 {16n+hold+edge} {vdd} {16n+2*hold} {vdd} {16n+2*hold+edge} 0
+ {20n+3*hold} 0 {20n+3*hold+edge} {vdd} {20n+4*hold} {vdd} {20n+4*hold+edge} 0
+ {24n+4*hold} 0 {24n+4*hold+edge} {vdd} {26n+4*hold} {vdd} {26n+4*hold+edge} 0
+ {32n+6*hold} 0 {32n+6*hold+edge} {vdd} {34n+6*hold} {vdd} {34n+6*hold+edge} 0
+ {38n+6*hold} 0 {38n+6*hold+edge} {vdd} {40n+6*hold} {vdd} {40n+6*hold+edge} 0)
Vfb fb 0 pwl(0 0
+ 2n 0 {2n+edge} {vdd} 4n {vdd} {4n+edge} 0
+ 8n 0 {8n+edge} {vdd} 10n {vdd} {10n+edge} 0
+ {16n+2*hold} 0 {16n+2*hold+edge} {vdd} {18n+2*hold} {vdd} {18n+2*hold+edge} 0
+ {20n+3*hold} 0 {20n+3*hold+edge} {vdd} {20n+4*hold} {vdd} {20n+4*hold+edge} 0
+ {24n+4*hold} 0 {24n+4*hold+edge} {vdd} {26n+4*hold} {vdd} {26n+4*hold+edge} 0
+ {30n+4*hold} 0 {30n+4*hold+edge} {vdd} {32n+4*hold} {vdd} {32n+4*hold+edge} 0
+ {32n+5*hold} 0 {32n+5*hold+edge} {vdd} {32n+6*hold} {vdd} {32n+6*hold+edge} 0
+ {38n+6*hold} 0 {38n+6*hold+edge} {vdd} {40n+6*hold} {vdd} {40n+6*hold+edge} 0)

* div16, its clock written by the control block below
xdiv VDD VSS clk divided div16
Vclk clk 0 pwl(0 0 1n 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* The clock is a list of PWL points built here, so that every source breakpoint is an
* edge that the divider sees. A gated clock, whose breakpoints fell in quiet stretches,
* made ngspice 45 abort with "timestep too small" at a 20 ps ceiling.
let supply = @vdd[dc]
let start = 2n
let period = 5n
let rise = 50p
let hold = 80n
let threshold = supply / 2

* A first run finds the edge on which divided rises for the second time (anchor), with
* anchor at 32 so that it sees no stop. Seven edges later the outputs of the first three
* stages, which clock the next ones, are low and divided is high, and the clock stops low
* there. On the 24th edge after anchor those outputs are high and divided is low, and the
* clock stops high. hold is a whole number of periods, so the clock resumes in phase.
let anchor = 32
let pass = 1
while pass <= 2
  let count = anchor + 49
  let wave = vector(8 * count + 2)
  let wave[0] = 0
  let wave[1] = 0
  let k = 0
  while k < count
    let slot = k
    if k >= anchor + 8
      let slot = slot + 16
    end
    if k >= anchor + 25
      let slot = slot + 16
    end
    let high = period / 2
    if k = anchor + 24
      let high = high + hold
    end
    let edge = start + slot * period
    let wave[2 + 8 * k] = edge
    let wave[3 + 8 * k] = 0
    let wave[4 + 8 * k] = edge + rise
    let wave[5 + 8 * k] = supply
    let wave[6 + 8 * k] = edge + high
    let wave[7 + 8 * k] = supply
    let wave[8 + 8 * k] = edge + high + rise
    let wave[9 + 8 * k] = 0
    let k = k + 1
  end
  alter @vclk[pwl] = wave

  * With a 50 ps ceiling the reset pulses of the pairs scattered by up to 8 % at tt, with
  * 25 ps by 0.1 %.
  if pass = 1
    tran 50p 170n 0 25p
    meas tran second_rise when v(divided)=$&threshold rise=2
    let anchor = floor((second_rise - start) / period)
  else
    let finish = start + (anchor + 81) * period
    if finish < 530n
      let finish = 530n
    end
    tran 50p $&finish 0 25p
  end
  let pass = pass + 1
end
wrdata hold.txt v(ref) v(fb) v(up) v(dn) v(clk) v(divided)
.endc
.end
