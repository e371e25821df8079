v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=Mp1
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_pi_nf)"
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 -430 320 -450 {lab=VDD}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 320 -370 320 -350 {lab=r1}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l2 sig_type=std_logic lab=r1}
N 280 -400 260 -400 {lab=r5}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l3 sig_type=std_logic lab=r5}
N 320 -400 360 -400 {lab=VDD}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mn1
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_ni_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -230 320 -250 {lab=r1}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l5 sig_type=std_logic lab=r1}
N 320 -170 320 -150 {lab=m1}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l6 sig_type=std_logic lab=m1}
N 280 -200 260 -200 {lab=r5}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l7 sig_type=std_logic lab=r5}
N 320 -200 360 -200 {lab=VSS}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mv1
W="tcleval($::vco_vi_w)"
L="tcleval($::vco_vi_l)"
nf="tcleval($::vco_vi_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -30 320 -50 {lab=m1}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l9 sig_type=std_logic lab=m1}
N 320 30 320 50 {lab=s1}
C {devices/lab_pin.sym} 320 50 0 1 {name=l10 sig_type=std_logic lab=s1}
N 280 0 260 0 {lab=vctrl}
C {devices/lab_pin.sym} 260 0 0 0 {name=l11 sig_type=std_logic lab=vctrl}
N 320 0 360 0 {lab=VSS}
C {devices/lab_pin.sym} 360 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 200 0 0 {name=Rv1
L="tcleval($::vco_rdeg_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 320 170 320 150 {lab=s1}
C {devices/lab_pin.sym} 320 150 0 1 {name=l13 sig_type=std_logic lab=s1}
N 320 230 320 250 {lab=VSS}
C {devices/lab_pin.sym} 320 250 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 300 200 280 200 {lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=Mf1
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 470 -30 470 -50 {lab=m1}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l16 sig_type=std_logic lab=m1}
N 470 30 470 50 {lab=f1}
C {devices/lab_pin.sym} 470 50 0 1 {name=l17 sig_type=std_logic lab=f1}
N 430 0 410 0 {lab=VDD}
C {devices/lab_pin.sym} 410 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
N 470 0 510 0 {lab=VSS}
C {devices/lab_pin.sym} 510 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 470 200 0 0 {name=Rf1
L="tcleval($::vco_rfloor_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 470 170 470 150 {lab=f1}
C {devices/lab_pin.sym} 470 150 0 1 {name=l20 sig_type=std_logic lab=f1}
N 470 230 470 250 {lab=VSS}
C {devices/lab_pin.sym} 470 250 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 450 200 430 200 {lab=VSS}
C {devices/lab_pin.sym} 430 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=Mc1
W="tcleval($::vco_cap_w)"
L="tcleval($::vco_cap_l)"
nf="tcleval($::vco_cap_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 470 -230 470 -250 {lab=VSS}
C {devices/lab_pin.sym} 470 -250 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 470 -170 470 -150 {lab=VSS}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 430 -200 410 -200 {lab=r1}
C {devices/lab_pin.sym} 410 -200 0 0 {name=l25 sig_type=std_logic lab=r1}
N 470 -200 510 -200 {lab=VSS}
C {devices/lab_pin.sym} 510 -200 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mp2
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_pi_nf)"
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -430 620 -450 {lab=VDD}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 620 -370 620 -350 {lab=r2}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l28 sig_type=std_logic lab=r2}
N 580 -400 560 -400 {lab=r1}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l29 sig_type=std_logic lab=r1}
N 620 -400 660 -400 {lab=VDD}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Mn2
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_ni_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -230 620 -250 {lab=r2}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l31 sig_type=std_logic lab=r2}
N 620 -170 620 -150 {lab=m2}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l32 sig_type=std_logic lab=m2}
N 580 -200 560 -200 {lab=r1}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l33 sig_type=std_logic lab=r1}
N 620 -200 660 -200 {lab=VSS}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mv2
W="tcleval($::vco_vi_w)"
L="tcleval($::vco_vi_l)"
nf="tcleval($::vco_vi_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -30 620 -50 {lab=m2}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l35 sig_type=std_logic lab=m2}
N 620 30 620 50 {lab=s2}
C {devices/lab_pin.sym} 620 50 0 1 {name=l36 sig_type=std_logic lab=s2}
N 580 0 560 0 {lab=vctrl}
C {devices/lab_pin.sym} 560 0 0 0 {name=l37 sig_type=std_logic lab=vctrl}
N 620 0 660 0 {lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 200 0 0 {name=Rv2
L="tcleval($::vco_rdeg_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 620 170 620 150 {lab=s2}
C {devices/lab_pin.sym} 620 150 0 1 {name=l39 sig_type=std_logic lab=s2}
N 620 230 620 250 {lab=VSS}
C {devices/lab_pin.sym} 620 250 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 600 200 580 200 {lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=Mf2
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 770 -30 770 -50 {lab=m2}
C {devices/lab_pin.sym} 770 -50 0 1 {name=l42 sig_type=std_logic lab=m2}
N 770 30 770 50 {lab=f2}
C {devices/lab_pin.sym} 770 50 0 1 {name=l43 sig_type=std_logic lab=f2}
N 730 0 710 0 {lab=VDD}
C {devices/lab_pin.sym} 710 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
N 770 0 810 0 {lab=VSS}
C {devices/lab_pin.sym} 810 0 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 770 200 0 0 {name=Rf2
L="tcleval($::vco_rfloor_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 770 170 770 150 {lab=f2}
C {devices/lab_pin.sym} 770 150 0 1 {name=l46 sig_type=std_logic lab=f2}
N 770 230 770 250 {lab=VSS}
C {devices/lab_pin.sym} 770 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 750 200 730 200 {lab=VSS}
C {devices/lab_pin.sym} 730 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 -200 0 0 {name=Mc2
W="tcleval($::vco_cap_w)"
L="tcleval($::vco_cap_l)"
nf="tcleval($::vco_cap_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 770 -230 770 -250 {lab=VSS}
C {devices/lab_pin.sym} 770 -250 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 770 -170 770 -150 {lab=VSS}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 730 -200 710 -200 {lab=r2}
C {devices/lab_pin.sym} 710 -200 0 0 {name=l51 sig_type=std_logic lab=r2}
N 770 -200 810 -200 {lab=VSS}
C {devices/lab_pin.sym} 810 -200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=Mp3
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_pi_nf)"
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 -430 920 -450 {lab=VDD}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 920 -370 920 -350 {lab=r3}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l54 sig_type=std_logic lab=r3}
N 880 -400 860 -400 {lab=r2}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l55 sig_type=std_logic lab=r2}
N 920 -400 960 -400 {lab=VDD}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=Mn3
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_ni_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -230 920 -250 {lab=r3}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l57 sig_type=std_logic lab=r3}
N 920 -170 920 -150 {lab=m3}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l58 sig_type=std_logic lab=m3}
N 880 -200 860 -200 {lab=r2}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l59 sig_type=std_logic lab=r2}
N 920 -200 960 -200 {lab=VSS}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mv3
W="tcleval($::vco_vi_w)"
L="tcleval($::vco_vi_l)"
nf="tcleval($::vco_vi_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -30 920 -50 {lab=m3}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l61 sig_type=std_logic lab=m3}
N 920 30 920 50 {lab=s3}
C {devices/lab_pin.sym} 920 50 0 1 {name=l62 sig_type=std_logic lab=s3}
N 880 0 860 0 {lab=vctrl}
C {devices/lab_pin.sym} 860 0 0 0 {name=l63 sig_type=std_logic lab=vctrl}
N 920 0 960 0 {lab=VSS}
C {devices/lab_pin.sym} 960 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 200 0 0 {name=Rv3
L="tcleval($::vco_rdeg_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 920 170 920 150 {lab=s3}
C {devices/lab_pin.sym} 920 150 0 1 {name=l65 sig_type=std_logic lab=s3}
N 920 230 920 250 {lab=VSS}
C {devices/lab_pin.sym} 920 250 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 900 200 880 200 {lab=VSS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=Mf3
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1070 -30 1070 -50 {lab=m3}
C {devices/lab_pin.sym} 1070 -50 0 1 {name=l68 sig_type=std_logic lab=m3}
N 1070 30 1070 50 {lab=f3}
C {devices/lab_pin.sym} 1070 50 0 1 {name=l69 sig_type=std_logic lab=f3}
N 1030 0 1010 0 {lab=VDD}
C {devices/lab_pin.sym} 1010 0 0 0 {name=l70 sig_type=std_logic lab=VDD}
N 1070 0 1110 0 {lab=VSS}
C {devices/lab_pin.sym} 1110 0 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1070 200 0 0 {name=Rf3
L="tcleval($::vco_rfloor_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1070 170 1070 150 {lab=f3}
C {devices/lab_pin.sym} 1070 150 0 1 {name=l72 sig_type=std_logic lab=f3}
N 1070 230 1070 250 {lab=VSS}
C {devices/lab_pin.sym} 1070 250 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 1050 200 1030 200 {lab=VSS}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -200 0 0 {name=Mc3
W="tcleval($::vco_cap_w)"
L="tcleval($::vco_cap_l)"
nf="tcleval($::vco_cap_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1070 -230 1070 -250 {lab=VSS}
C {devices/lab_pin.sym} 1070 -250 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 1070 -170 1070 -150 {lab=VSS}
C {devices/lab_pin.sym} 1070 -150 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 1030 -200 1010 -200 {lab=r3}
C {devices/lab_pin.sym} 1010 -200 0 0 {name=l77 sig_type=std_logic lab=r3}
N 1070 -200 1110 -200 {lab=VSS}
C {devices/lab_pin.sym} 1110 -200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mp4
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_pi_nf)"
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 -430 1220 -450 {lab=VDD}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 1220 -370 1220 -350 {lab=r4}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l80 sig_type=std_logic lab=r4}
N 1180 -400 1160 -400 {lab=r3}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l81 sig_type=std_logic lab=r3}
N 1220 -400 1260 -400 {lab=VDD}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=Mn4
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_ni_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -230 1220 -250 {lab=r4}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l83 sig_type=std_logic lab=r4}
N 1220 -170 1220 -150 {lab=m4}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l84 sig_type=std_logic lab=m4}
N 1180 -200 1160 -200 {lab=r3}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l85 sig_type=std_logic lab=r3}
N 1220 -200 1260 -200 {lab=VSS}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mv4
W="tcleval($::vco_vi_w)"
L="tcleval($::vco_vi_l)"
nf="tcleval($::vco_vi_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=m4}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l87 sig_type=std_logic lab=m4}
N 1220 30 1220 50 {lab=s4}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l88 sig_type=std_logic lab=s4}
N 1180 0 1160 0 {lab=vctrl}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l89 sig_type=std_logic lab=vctrl}
N 1220 0 1260 0 {lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 200 0 0 {name=Rv4
L="tcleval($::vco_rdeg_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1220 170 1220 150 {lab=s4}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l91 sig_type=std_logic lab=s4}
N 1220 230 1220 250 {lab=VSS}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 1200 200 1180 200 {lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=Mf4
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1370 -30 1370 -50 {lab=m4}
C {devices/lab_pin.sym} 1370 -50 0 1 {name=l94 sig_type=std_logic lab=m4}
N 1370 30 1370 50 {lab=f4}
C {devices/lab_pin.sym} 1370 50 0 1 {name=l95 sig_type=std_logic lab=f4}
N 1330 0 1310 0 {lab=VDD}
C {devices/lab_pin.sym} 1310 0 0 0 {name=l96 sig_type=std_logic lab=VDD}
N 1370 0 1410 0 {lab=VSS}
C {devices/lab_pin.sym} 1410 0 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1370 200 0 0 {name=Rf4
L="tcleval($::vco_rfloor_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1370 170 1370 150 {lab=f4}
C {devices/lab_pin.sym} 1370 150 0 1 {name=l98 sig_type=std_logic lab=f4}
N 1370 230 1370 250 {lab=VSS}
C {devices/lab_pin.sym} 1370 250 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 1350 200 1330 200 {lab=VSS}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -200 0 0 {name=Mc4
W="tcleval($::vco_cap_w)"
L="tcleval($::vco_cap_l)"
nf="tcleval($::vco_cap_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1370 -230 1370 -250 {lab=VSS}
C {devices/lab_pin.sym} 1370 -250 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 1370 -170 1370 -150 {lab=VSS}
C {devices/lab_pin.sym} 1370 -150 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 1330 -200 1310 -200 {lab=r4}
C {devices/lab_pin.sym} 1310 -200 0 0 {name=l103 sig_type=std_logic lab=r4}
N 1370 -200 1410 -200 {lab=VSS}
C {devices/lab_pin.sym} 1410 -200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=Mp5
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_pi_nf)"
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 -430 1520 -450 {lab=VDD}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 1520 -370 1520 -350 {lab=r5}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l106 sig_type=std_logic lab=r5}
N 1480 -400 1460 -400 {lab=r4}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l107 sig_type=std_logic lab=r4}
N 1520 -400 1560 -400 {lab=VDD}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Mn5
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf="tcleval($::vco_ni_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -230 1520 -250 {lab=r5}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l109 sig_type=std_logic lab=r5}
N 1520 -170 1520 -150 {lab=m5}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l110 sig_type=std_logic lab=m5}
N 1480 -200 1460 -200 {lab=r4}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l111 sig_type=std_logic lab=r4}
N 1520 -200 1560 -200 {lab=VSS}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mv5
W="tcleval($::vco_vi_w)"
L="tcleval($::vco_vi_l)"
nf="tcleval($::vco_vi_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -30 1520 -50 {lab=m5}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l113 sig_type=std_logic lab=m5}
N 1520 30 1520 50 {lab=s5}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l114 sig_type=std_logic lab=s5}
N 1480 0 1460 0 {lab=vctrl}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l115 sig_type=std_logic lab=vctrl}
N 1520 0 1560 0 {lab=VSS}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 200 0 0 {name=Rv5
L="tcleval($::vco_rdeg_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1520 170 1520 150 {lab=s5}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l117 sig_type=std_logic lab=s5}
N 1520 230 1520 250 {lab=VSS}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 1500 200 1480 200 {lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=Mf5
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1670 -30 1670 -50 {lab=m5}
C {devices/lab_pin.sym} 1670 -50 0 1 {name=l120 sig_type=std_logic lab=m5}
N 1670 30 1670 50 {lab=f5}
C {devices/lab_pin.sym} 1670 50 0 1 {name=l121 sig_type=std_logic lab=f5}
N 1630 0 1610 0 {lab=VDD}
C {devices/lab_pin.sym} 1610 0 0 0 {name=l122 sig_type=std_logic lab=VDD}
N 1670 0 1710 0 {lab=VSS}
C {devices/lab_pin.sym} 1710 0 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1670 200 0 0 {name=Rf5
L="tcleval($::vco_rfloor_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1670 170 1670 150 {lab=f5}
C {devices/lab_pin.sym} 1670 150 0 1 {name=l124 sig_type=std_logic lab=f5}
N 1670 230 1670 250 {lab=VSS}
C {devices/lab_pin.sym} 1670 250 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 1650 200 1630 200 {lab=VSS}
C {devices/lab_pin.sym} 1630 200 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -200 0 0 {name=Mc5
W="tcleval($::vco_cap_w)"
L="tcleval($::vco_cap_l)"
nf="tcleval($::vco_cap_nf)"
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1670 -230 1670 -250 {lab=VSS}
C {devices/lab_pin.sym} 1670 -250 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 1670 -170 1670 -150 {lab=VSS}
C {devices/lab_pin.sym} 1670 -150 0 1 {name=l128 sig_type=std_logic lab=VSS}
N 1630 -200 1610 -200 {lab=r5}
C {devices/lab_pin.sym} 1610 -200 0 0 {name=l129 sig_type=std_logic lab=r5}
N 1670 -200 1710 -200 {lab=VSS}
C {devices/lab_pin.sym} 1710 -200 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=Mb1p
W="tcleval($::vco_b1p_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1920 -430 1920 -450 {lab=VDD}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l131 sig_type=std_logic lab=VDD}
N 1920 -370 1920 -350 {lab=b1}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l132 sig_type=std_logic lab=b1}
N 1880 -400 1860 -400 {lab=r5}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l133 sig_type=std_logic lab=r5}
N 1920 -400 1960 -400 {lab=VDD}
C {devices/lab_pin.sym} 1960 -400 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=Mb1n
W="tcleval($::vco_b1n_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1920 -230 1920 -250 {lab=b1}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l135 sig_type=std_logic lab=b1}
N 1920 -170 1920 -150 {lab=VSS}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l136 sig_type=std_logic lab=VSS}
N 1880 -200 1860 -200 {lab=r5}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l137 sig_type=std_logic lab=r5}
N 1920 -200 1960 -200 {lab=VSS}
C {devices/lab_pin.sym} 1960 -200 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -400 0 0 {name=Mb2p
W="tcleval($::vco_b2p_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2170 -430 2170 -450 {lab=VDD}
C {devices/lab_pin.sym} 2170 -450 0 1 {name=l139 sig_type=std_logic lab=VDD}
N 2170 -370 2170 -350 {lab=out}
C {devices/lab_pin.sym} 2170 -350 0 1 {name=l140 sig_type=std_logic lab=out}
N 2130 -400 2110 -400 {lab=b1}
C {devices/lab_pin.sym} 2110 -400 0 0 {name=l141 sig_type=std_logic lab=b1}
N 2170 -400 2210 -400 {lab=VDD}
C {devices/lab_pin.sym} 2210 -400 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -200 0 0 {name=Mb2n
W="tcleval($::vco_b2n_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2170 -230 2170 -250 {lab=out}
C {devices/lab_pin.sym} 2170 -250 0 1 {name=l143 sig_type=std_logic lab=out}
N 2170 -170 2170 -150 {lab=VSS}
C {devices/lab_pin.sym} 2170 -150 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 2130 -200 2110 -200 {lab=b1}
C {devices/lab_pin.sym} 2110 -200 0 0 {name=l145 sig_type=std_logic lab=b1}
N 2170 -200 2210 -200 {lab=VSS}
C {devices/lab_pin.sym} 2210 -200 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -100 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -320 0 0 {name=p3 lab=vctrl}
C {devices/opin.sym} -100 -280 0 0 {name=p4 lab=out}
