v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=fb dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=up dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=upb dir=out}
B 5 97.5 7.5 102.5 12.5 {name=dn dir=out}
B 5 97.5 27.5 102.5 32.5 {name=dnb dir=out}
T {VDD} 5 -67.5 0 0 0.2 0.2 {}
T {VSS} 5 52.5 0 0 0.2 0.2 {}
T {ref} -75 -27.5 0 0 0.2 0.2 {}
T {fb} -75 12.5 0 0 0.2 0.2 {}
T {up} 75 -37.5 0 1 0.2 0.2 {}
T {upb} 75 -17.5 0 1 0.2 0.2 {}
T {dn} 75 2.5 0 1 0.2 0.2 {}
T {dnb} 75 22.5 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -90 0 0 0.2 0.2 {}
