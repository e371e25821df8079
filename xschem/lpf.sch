v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R1
L="tcleval($::lpf_res_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 -230 0 -250 {lab=vctrl}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l1 sig_type=std_logic lab=vctrl}
N 0 -170 0 -150 {lab=vc1}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l2 sig_type=std_logic lab=vc1}
N -20 -200 -40 -200 {lab=VSS}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
model=cap_mim_m3_1
W="tcleval($::lpf_unit_um)"
L="tcleval($::lpf_unit_um)"
MF="tcleval($::lpf_c1_units)"
spiceprefix=X}
N 0 -30 0 -50 {lab=vc1}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l4 sig_type=std_logic lab=vc1}
N 0 30 0 50 {lab=VSS}
C {devices/lab_pin.sym} 0 50 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=C2
model=cap_mim_m3_1
W="tcleval($::lpf_unit_um)"
L="tcleval($::lpf_unit_um)"
MF="tcleval($::lpf_c2_units)"
spiceprefix=X}
N 250 -30 250 -50 {lab=vctrl}
C {devices/lab_pin.sym} 250 -50 0 1 {name=l6 sig_type=std_logic lab=vctrl}
N 250 30 250 50 {lab=VSS}
C {devices/lab_pin.sym} 250 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -250 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -300 -210 0 0 {name=p2 lab=vc1}
C {devices/iopin.sym} -300 -170 0 0 {name=p3 lab=VSS}
