v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1[4:1]
W="tcleval($::div_p_w)"
L="tcleval($::div_p_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -330 20 -350 {lab=VDD}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 -270 20 -250 {lab=px4,px3,px2,px1}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l2 sig_type=std_logic lab=px4,px3,px2,px1}
N -20 -300 -40 -300 {lab=qb4,qb3,qb2,qb1}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=qb4,qb3,qb2,qb1}
N 20 -300 60 -300 {lab=VDD}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP2[4:1]
W="tcleval($::div_p_w)"
L="tcleval($::div_p_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -130 20 -150 {lab=px4,px3,px2,px1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 sig_type=std_logic lab=px4,px3,px2,px1}
N 20 -70 20 -50 {lab=x4,x3,x2,x1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 sig_type=std_logic lab=x4,x3,x2,x1}
N -20 -100 -40 -100 {lab=q3,q2,q1,clk}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l7 sig_type=std_logic lab=q3,q2,q1,clk}
N 20 -100 60 -100 {lab=VDD}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN3[4:1]
W="tcleval($::div_n_w)"
L="tcleval($::div_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 70 20 50 {lab=x4,x3,x2,x1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=x4,x3,x2,x1}
N 20 130 20 150 {lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -20 100 -40 100 {lab=qb4,qb3,qb2,qb1}
C {devices/lab_pin.sym} -40 100 0 0 {name=l11 sig_type=std_logic lab=qb4,qb3,qb2,qb1}
N 20 100 60 100 {lab=VSS}
C {devices/lab_pin.sym} 60 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP4[4:1]
W="tcleval($::div_p_w)"
L="tcleval($::div_p_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 -330 320 -350 {lab=VDD}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 320 -270 320 -250 {lab=y4,y3,y2,y1}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l14 sig_type=std_logic lab=y4,y3,y2,y1}
N 280 -300 260 -300 {lab=q3,q2,q1,clk}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l15 sig_type=std_logic lab=q3,q2,q1,clk}
N 320 -300 360 -300 {lab=VDD}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN5[4:1]
W="tcleval($::div_n_w)"
L="tcleval($::div_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -130 320 -150 {lab=y4,y3,y2,y1}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l17 sig_type=std_logic lab=y4,y3,y2,y1}
N 320 -70 320 -50 {lab=ny4,ny3,ny2,ny1}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l18 sig_type=std_logic lab=ny4,ny3,ny2,ny1}
N 280 -100 260 -100 {lab=x4,x3,x2,x1}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l19 sig_type=std_logic lab=x4,x3,x2,x1}
N 320 -100 360 -100 {lab=VSS}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN6[4:1]
W="tcleval($::div_n_w)"
L="tcleval($::div_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 70 320 50 {lab=ny4,ny3,ny2,ny1}
C {devices/lab_pin.sym} 320 50 0 1 {name=l21 sig_type=std_logic lab=ny4,ny3,ny2,ny1}
N 320 130 320 150 {lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 280 100 260 100 {lab=q3,q2,q1,clk}
C {devices/lab_pin.sym} 260 100 0 0 {name=l23 sig_type=std_logic lab=q3,q2,q1,clk}
N 320 100 360 100 {lab=VSS}
C {devices/lab_pin.sym} 360 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP7[4:1]
W="tcleval($::div_p_w)"
L="tcleval($::div_p_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -330 620 -350 {lab=VDD}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 620 -270 620 -250 {lab=qb4,qb3,qb2,qb1}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l26 sig_type=std_logic lab=qb4,qb3,qb2,qb1}
N 580 -300 560 -300 {lab=y4,y3,y2,y1}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l27 sig_type=std_logic lab=y4,y3,y2,y1}
N 620 -300 660 -300 {lab=VDD}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN8[4:1]
W="tcleval($::div_n_w)"
L="tcleval($::div_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -130 620 -150 {lab=qb4,qb3,qb2,qb1}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l29 sig_type=std_logic lab=qb4,qb3,qb2,qb1}
N 620 -70 620 -50 {lab=nq4,nq3,nq2,nq1}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l30 sig_type=std_logic lab=nq4,nq3,nq2,nq1}
N 580 -100 560 -100 {lab=q3,q2,q1,clk}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l31 sig_type=std_logic lab=q3,q2,q1,clk}
N 620 -100 660 -100 {lab=VSS}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN9[4:1]
W="tcleval($::div_n_w)"
L="tcleval($::div_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 70 620 50 {lab=nq4,nq3,nq2,nq1}
C {devices/lab_pin.sym} 620 50 0 1 {name=l33 sig_type=std_logic lab=nq4,nq3,nq2,nq1}
N 620 130 620 150 {lab=VSS}
C {devices/lab_pin.sym} 620 150 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 580 100 560 100 {lab=y4,y3,y2,y1}
C {devices/lab_pin.sym} 560 100 0 0 {name=l35 sig_type=std_logic lab=y4,y3,y2,y1}
N 620 100 660 100 {lab=VSS}
C {devices/lab_pin.sym} 660 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP10[4:1]
W="tcleval($::div_out_p_w)"
L="tcleval($::div_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 -330 920 -350 {lab=VDD}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 920 -270 920 -250 {lab=fb,q3,q2,q1}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l38 sig_type=std_logic lab=fb,q3,q2,q1}
N 880 -300 860 -300 {lab=qb4,qb3,qb2,qb1}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l39 sig_type=std_logic lab=qb4,qb3,qb2,qb1}
N 920 -300 960 -300 {lab=VDD}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN10[4:1]
W="tcleval($::div_out_n_w)"
L="tcleval($::div_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -130 920 -150 {lab=fb,q3,q2,q1}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l41 sig_type=std_logic lab=fb,q3,q2,q1}
N 920 -70 920 -50 {lab=VSS}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 880 -100 860 -100 {lab=qb4,qb3,qb2,qb1}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l43 sig_type=std_logic lab=qb4,qb3,qb2,qb1}
N 920 -100 960 -100 {lab=VSS}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=fb}
