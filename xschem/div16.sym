v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=fb dir=out}
T {VDD} 5 -47.5 0 0 0.2 0.2 {}
T {VSS} 5 32.5 0 0 0.2 0.2 {}
T {clk} -55 -7.5 0 0 0.2 0.2 {}
T {fb} 55 -7.5 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -70 0 0 0.2 0.2 {}
