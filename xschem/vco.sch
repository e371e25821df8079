v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mpd
W="tcleval($::vco_pdiode_w)"
L="tcleval($::vco_pmir_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=Mpn
W="tcleval($::vco_pmir_w)"
L="tcleval($::vco_pmir_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mvi
W="tcleval($::vco_vi_w)"
L="tcleval($::vco_vi_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 0 0 0 {name=Mfl1
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -230 -30 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -270 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -230 30 0 1 {name=l15 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} -230 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 200 0 0 {name=Mfl2
W="tcleval($::vco_floor_w)"
L="tcleval($::vco_floor_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -230 170 0 1 {name=l17 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} -270 200 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -230 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -230 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mnd
W="tcleval($::vco_nmir_w)"
L="tcleval($::vco_nmir_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 230 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 270 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=Mps1
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l25 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=Mpi1
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l29 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l30 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l31 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mni1
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l33 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l34 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 520 30 0 1 {name=l35 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mns1
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -400 0 0 {name=Mps2
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -370 0 1 {name=l41 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 770 -430 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 770 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=Mpi2
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l45 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l46 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l47 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=Mni2
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l49 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 730 0 0 0 {name=l50 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 770 30 0 1 {name=l51 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 770 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=Mns2
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 170 0 1 {name=l53 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 730 200 0 0 {name=l54 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 770 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=Mps3
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l57 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=Mpi3
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l61 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l62 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l63 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mni3
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l65 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l66 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l67 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mns3
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l69 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -400 0 0 {name=Mps4
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -370 0 1 {name=l73 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1230 -400 0 0 {name=l74 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1270 -430 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1270 -400 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -200 0 0 {name=Mpi4
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l77 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l78 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l79 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=Mni4
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l81 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l82 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l83 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=Mns4
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 170 0 1 {name=l85 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l86 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1270 230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=Mps5
W="tcleval($::vco_ps_w)"
L="tcleval($::vco_ps_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l89 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l90 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=Mpi5
W="tcleval($::vco_pi_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l93 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l94 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l95 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mni5
W="tcleval($::vco_ni_w)"
L="tcleval($::vco_inv_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l97 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l98 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l99 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mns5
W="tcleval($::vco_ns_w)"
L="tcleval($::vco_ns_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l101 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l102 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=Mb1p
W="tcleval($::vco_b1p_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l105 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l106 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mb1n
W="tcleval($::vco_b1n_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l109 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l110 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -200 0 0 {name=Mb2p
W="tcleval($::vco_b2p_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2070 -170 0 1 {name=l113 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2030 -200 0 0 {name=l114 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2070 -230 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2070 -200 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2050 0 0 0 {name=Mb2n
W="tcleval($::vco_b2n_w)"
L="tcleval($::vco_buf_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2070 -30 0 1 {name=l117 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2030 0 0 0 {name=l118 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2070 30 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2070 0 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=Rdeg
L="tcleval($::vco_rdeg_l)"
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l121 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 0 230 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=vctrl}
C {devices/opin.sym} -600 -280 0 0 {name=p4 lab=out}
