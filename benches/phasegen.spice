phasegen bench: each phase's delay from its launching vco_clk edge at 200 MHz

Vdd VDD 0 {vdd}
Vss VSS 0 0

* 200 MHz clock with the edges of the VCO's output, through a copy of its buffer (vco_b1*, vco_b2*)
Vsrc src VSS pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
XB1P b1 src VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XB1N b1 src VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XB2P clk b1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XB2N clk b1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15

xdut VDD VSS clk ph0 ph1 ph2 ph3 phasegen
C0 ph0 VSS {cload_phase}
C1 ph1 VSS {cload_phase}
C2 ph2 VSS {cload_phase}
C3 ph3 VSS {cload_phase}

* The counter has no reset, so we start it at a = b = 0. The first vco_clk edge only loads
* the retiming flops, and the post counts edges from the second one on, so 43 ns gives
* every phase two rising edges.
.ic v(xdut.a)=0 v(xdut.b)=0

* Step ceiling: 10 ps is the coarsest that kept skew_sigma_ps within 0.1 ps of a 2 ps run at
* ss_cold, mismatch seed 1, on the extracted cell. 20 ps met it here too, but it moved the
* figure by 0.14 ps on an earlier layout of the cell, so we stay at 10 ps (about 18 s of CPU a run).
*   ceiling   skew_sigma_ps   CPU
*   2 ps      3.301 ps        60 s
*   5 ps      3.307 ps        31 s
*   10 ps     3.247 ps        18 s
*   20 ps     3.216 ps        13 s
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p 43n 0 10p
wrdata phasegen.txt v(xdut.vco_clk) v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
