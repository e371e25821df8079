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
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 0 100 0 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=nbias dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=up dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=upb dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=dn dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=dnb dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=inout}
T {VDD} 5 -67.5 0 0 0.2 0.2 {}
T {VSS} 5 52.5 0 0 0.2 0.2 {}
T {nbias} -75 -57.5 0 0 0.2 0.2 {}
T {up} -75 -37.5 0 0 0.2 0.2 {}
T {upb} -75 -17.5 0 0 0.2 0.2 {}
T {dn} -75 2.5 0 0 0.2 0.2 {}
T {dnb} -75 22.5 0 0 0.2 0.2 {}
T {vctrl} 75 -7.5 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -90 0 0 0.2 0.2 {}
