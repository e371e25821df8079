v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=ph0 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ph1 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ph2 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=ph3 dir=out}
T {VDD} 5 -57.5 0 0 0.2 0.2 {}
T {VSS} 5 42.5 0 0 0.2 0.2 {}
T {clk} -75 -7.5 0 0 0.2 0.2 {}
T {ph0} 75 -37.5 0 1 0.2 0.2 {}
T {ph1} 75 -17.5 0 1 0.2 0.2 {}
T {ph2} 75 2.5 0 1 0.2 0.2 {}
T {ph3} 75 22.5 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
