v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mpd
W="tcleval($::vco_pdiode_w)"
L="tcleval($::vco_pmir_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -430 20 -450 {lab=VDD}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 -370 20 -350 {lab=pb}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=pb}
N -20 -400 -40 -400 {lab=pb}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l3 sig_type=std_logic lab=pb}
N 20 -400 60 -400 {lab=VDD}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=Mpn
W="tcleval($::vco_pmir_w)"
L="tcleval($::vco_pmir_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 270 -430 270 -450 {lab=VDD}
C {devices/lab_pin.sym} 270 -450 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 270 -370 270 -350 {lab=nb}
C {devices/lab_pin.sym} 270 -350 0 1 {name=l6 sig_type=std_logic lab=nb}
N 230 -400 210 -400 {lab=pb}
C {devices/lab_pin.sym} 210 -400 0 0 {name=l7 sig_type=std_logic lab=pb}
N 270 -400 310 -400 {lab=VDD}
C {devices/lab_pin.sym} 310 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mvi
W="tcleval($::vco_vi_w)"
L="tcleval($::vco_vi_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=pb}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=pb}
N 20 30 20 50 {lab=vs}
C {devices/lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=vs}
N -20 0 -40 0 {lab=vctrl}
C {devices/lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=vctrl}
N 20 0 60 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 0 0 0 {name=Mfl1
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -230 -30 -230 -50 {lab=pb}
C {devices/lab_pin.sym} -230 -50 0 1 {name=l13 sig_type=std_logic lab=pb}
N -230 30 -230 50 {lab=fl}
C {devices/lab_pin.sym} -230 50 0 1 {name=l14 sig_type=std_logic lab=fl}
N -270 0 -290 0 {lab=VDD}
C {devices/lab_pin.sym} -290 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -230 0 -190 0 {lab=VSS}
C {devices/lab_pin.sym} -190 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 200 0 0 {name=Mfl2
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -230 170 -230 150 {lab=fl}
C {devices/lab_pin.sym} -230 150 0 1 {name=l17 sig_type=std_logic lab=fl}
N -230 230 -230 250 {lab=VSS}
C {devices/lab_pin.sym} -230 250 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -270 200 -290 200 {lab=VDD}
C {devices/lab_pin.sym} -290 200 0 0 {name=l19 sig_type=std_logic lab=VDD}
N -230 200 -190 200 {lab=VSS}
C {devices/lab_pin.sym} -190 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=Mnd
W="tcleval($::vco_nmir_w)"
L="tcleval($::vco_nmir_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 270 170 270 150 {lab=nb}
C {devices/lab_pin.sym} 270 150 0 1 {name=l21 sig_type=std_logic lab=nb}
N 270 230 270 250 {lab=VSS}
C {devices/lab_pin.sym} 270 250 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 230 200 210 200 {lab=nb}
C {devices/lab_pin.sym} 210 200 0 0 {name=l23 sig_type=std_logic lab=nb}
N 270 200 310 200 {lab=VSS}
C {devices/lab_pin.sym} 310 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=Rdeg
L="tcleval($::vco_rdeg_l)"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 0 170 0 150 {lab=vs}
C {devices/lab_pin.sym} 0 150 0 1 {name=l25 sig_type=std_logic lab=vs}
N 0 230 0 250 {lab=VSS}
C {devices/lab_pin.sym} 0 250 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -20 200 -40 200 {lab=VSS}
C {devices/lab_pin.sym} -40 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mps1
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Mpi1
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mni1
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mns1
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -430 620 -450 {lab=VDD}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 580 -400 560 -400 {lab=pb}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l29 sig_type=std_logic lab=pb}
N 620 -370 620 -230 {lab=p1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l30 sig_type=std_logic lab=p1}
N 620 -170 620 -30 {lab=r1}
N 620 -100 680 -100 {lab=r1}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l31 sig_type=std_logic lab=r1}
N 580 -200 580 0 {lab=r5}
N 540 -100 580 -100 {lab=r5}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l32 sig_type=std_logic lab=r5}
N 620 30 620 170 {lab=n1}
C {devices/lab_pin.sym} 620 100 0 1 {name=l33 sig_type=std_logic lab=n1}
N 580 200 560 200 {lab=nb}
C {devices/lab_pin.sym} 560 200 0 0 {name=l34 sig_type=std_logic lab=nb}
N 620 230 620 250 {lab=VSS}
C {devices/lab_pin.sym} 620 250 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 620 -400 660 -400 {lab=VDD}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 620 -200 660 -200 {lab=VDD}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 620 0 660 0 {lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 620 200 660 200 {lab=VSS}
C {devices/lab_pin.sym} 660 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=Mps2
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=Mpi2
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mni2
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mns2
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -430 920 -450 {lab=VDD}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 880 -400 860 -400 {lab=pb}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l41 sig_type=std_logic lab=pb}
N 920 -370 920 -230 {lab=p2}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l42 sig_type=std_logic lab=p2}
N 920 -170 920 -30 {lab=r2}
N 920 -100 980 -100 {lab=r2}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l43 sig_type=std_logic lab=r2}
N 880 -200 880 0 {lab=r1}
N 840 -100 880 -100 {lab=r1}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l44 sig_type=std_logic lab=r1}
N 920 30 920 170 {lab=n2}
C {devices/lab_pin.sym} 920 100 0 1 {name=l45 sig_type=std_logic lab=n2}
N 880 200 860 200 {lab=nb}
C {devices/lab_pin.sym} 860 200 0 0 {name=l46 sig_type=std_logic lab=nb}
N 920 230 920 250 {lab=VSS}
C {devices/lab_pin.sym} 920 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 920 -400 960 -400 {lab=VDD}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 920 -200 960 -200 {lab=VDD}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 920 0 960 0 {lab=VSS}
C {devices/lab_pin.sym} 960 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 920 200 960 200 {lab=VSS}
C {devices/lab_pin.sym} 960 200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mps3
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mpi3
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mni3
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mns3
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -430 1220 -450 {lab=VDD}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 1180 -400 1160 -400 {lab=pb}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l53 sig_type=std_logic lab=pb}
N 1220 -370 1220 -230 {lab=p3}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l54 sig_type=std_logic lab=p3}
N 1220 -170 1220 -30 {lab=r3}
N 1220 -100 1280 -100 {lab=r3}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l55 sig_type=std_logic lab=r3}
N 1180 -200 1180 0 {lab=r2}
N 1140 -100 1180 -100 {lab=r2}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l56 sig_type=std_logic lab=r2}
N 1220 30 1220 170 {lab=n3}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l57 sig_type=std_logic lab=n3}
N 1180 200 1160 200 {lab=nb}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l58 sig_type=std_logic lab=nb}
N 1220 230 1220 250 {lab=VSS}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 1220 -400 1260 -400 {lab=VDD}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 1220 -200 1260 -200 {lab=VDD}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 1220 0 1260 0 {lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 1220 200 1260 200 {lab=VSS}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=Mps4
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=Mpi4
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mni4
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mns4
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -430 1520 -450 {lab=VDD}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l64 sig_type=std_logic lab=VDD}
N 1480 -400 1460 -400 {lab=pb}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l65 sig_type=std_logic lab=pb}
N 1520 -370 1520 -230 {lab=p4}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l66 sig_type=std_logic lab=p4}
N 1520 -170 1520 -30 {lab=r4}
N 1520 -100 1580 -100 {lab=r4}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l67 sig_type=std_logic lab=r4}
N 1480 -200 1480 0 {lab=r3}
N 1440 -100 1480 -100 {lab=r3}
C {devices/lab_pin.sym} 1440 -100 0 0 {name=l68 sig_type=std_logic lab=r3}
N 1520 30 1520 170 {lab=n4}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l69 sig_type=std_logic lab=n4}
N 1480 200 1460 200 {lab=nb}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l70 sig_type=std_logic lab=nb}
N 1520 230 1520 250 {lab=VSS}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1520 -400 1560 -400 {lab=VDD}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 1520 -200 1560 -200 {lab=VDD}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 1520 0 1560 0 {lab=VSS}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 1520 200 1560 200 {lab=VSS}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=Mps5
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=Mpi5
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mni5
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mns5
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -430 1820 -450 {lab=VDD}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l76 sig_type=std_logic lab=VDD}
N 1780 -400 1760 -400 {lab=pb}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=l77 sig_type=std_logic lab=pb}
N 1820 -370 1820 -230 {lab=p5}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l78 sig_type=std_logic lab=p5}
N 1820 -170 1820 -30 {lab=r5}
N 1820 -100 1880 -100 {lab=r5}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=l79 sig_type=std_logic lab=r5}
N 1780 -200 1780 0 {lab=r4}
N 1740 -100 1780 -100 {lab=r4}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l80 sig_type=std_logic lab=r4}
N 1820 30 1820 170 {lab=n5}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l81 sig_type=std_logic lab=n5}
N 1780 200 1760 200 {lab=nb}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l82 sig_type=std_logic lab=nb}
N 1820 230 1820 250 {lab=VSS}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1820 -400 1860 -400 {lab=VDD}
C {devices/lab_pin.sym} 1860 -400 0 1 {name=l84 sig_type=std_logic lab=VDD}
N 1820 -200 1860 -200 {lab=VDD}
C {devices/lab_pin.sym} 1860 -200 0 1 {name=l85 sig_type=std_logic lab=VDD}
N 1820 0 1860 0 {lab=VSS}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 1820 200 1860 200 {lab=VSS}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=Mb1p
W="tcleval($::vco_b1p_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mb1n
W="tcleval($::vco_b1n_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 -230 2220 -250 {lab=VDD}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l88 sig_type=std_logic lab=VDD}
N 2220 30 2220 50 {lab=VSS}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 2220 -170 2220 -30 {lab=b1}
N 2220 -100 2280 -100 {lab=b1}
C {devices/lab_pin.sym} 2280 -100 0 1 {name=l90 sig_type=std_logic lab=b1}
N 2180 -200 2180 0 {lab=r5}
N 2140 -100 2180 -100 {lab=r5}
C {devices/lab_pin.sym} 2140 -100 0 0 {name=l91 sig_type=std_logic lab=r5}
N 2220 -200 2260 -200 {lab=VDD}
C {devices/lab_pin.sym} 2260 -200 0 1 {name=l92 sig_type=std_logic lab=VDD}
N 2220 0 2260 0 {lab=VSS}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -200 0 0 {name=Mb2p
W="tcleval($::vco_b2p_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2450 0 0 0 {name=Mb2n
W="tcleval($::vco_b2n_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2470 -230 2470 -250 {lab=VDD}
C {devices/lab_pin.sym} 2470 -250 0 1 {name=l94 sig_type=std_logic lab=VDD}
N 2470 30 2470 50 {lab=VSS}
C {devices/lab_pin.sym} 2470 50 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 2470 -170 2470 -30 {lab=out}
N 2470 -100 2530 -100 {lab=out}
C {devices/lab_pin.sym} 2530 -100 0 1 {name=l96 sig_type=std_logic lab=out}
N 2430 -200 2430 0 {lab=b1}
N 2390 -100 2430 -100 {lab=b1}
C {devices/lab_pin.sym} 2390 -100 0 0 {name=l97 sig_type=std_logic lab=b1}
N 2470 -200 2510 -200 {lab=VDD}
C {devices/lab_pin.sym} 2510 -200 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 2470 0 2510 0 {lab=VSS}
C {devices/lab_pin.sym} 2510 0 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=vctrl}
C {devices/opin.sym} -600 -280 0 0 {name=p4 lab=out}
