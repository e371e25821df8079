v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=Rref[3:0]
L="tcleval($::bias_res_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 -230 0 -250 {lab=VDD,r[2:0]}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l1 sig_type=std_logic lab=VDD,r[2:0]}
N 0 -170 0 -150 {lab=r[2:0],nbias}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l2 sig_type=std_logic lab=r[2:0],nbias}
N -20 -200 -40 -200 {lab=VSS}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdiode
W="tcleval($::bias_diode_w)"
L="tcleval($::bias_diode_l)"
nf=1
mult="tcleval($::bias_diode_nf)"
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=nbias}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l4 sig_type=std_logic lab=nbias}
N -20 0 -40 0 {lab=nbias}
C {devices/lab_pin.sym} -40 0 0 0 {name=l5 sig_type=std_logic lab=nbias}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mcap
W="tcleval($::bias_cap_w)"
L="tcleval($::bias_cap_l)"
nf=1
mult="tcleval($::bias_cap_nf)"
model=nfet_01v8
spiceprefix=X
}
N 270 -30 270 -50 {lab=VSS}
C {devices/lab_pin.sym} 270 -50 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 230 0 210 0 {lab=nbias}
C {devices/lab_pin.sym} 210 0 0 0 {name=l9 sig_type=std_logic lab=nbias}
N 270 30 270 50 {lab=VSS}
C {devices/lab_pin.sym} 270 50 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 270 0 310 0 {lab=VSS}
C {devices/lab_pin.sym} 310 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -250 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -210 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 -170 0 0 {name=p3 lab=nbias}
