v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1[1:0]
W="tcleval($::pfd_core_p_w)"
L="tcleval($::pfd_hold_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -630 20 -650 {lab=VDD}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 -570 20 -550 {lab=a1_u,a1_d}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l2 sig_type=std_logic lab=a1_u,a1_d}
N -20 -600 -40 -600 {lab=ref,fb}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l3 sig_type=std_logic lab=ref,fb}
N 20 -600 60 -600 {lab=VDD}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP2[1:0]
W="tcleval($::pfd_core_p_w)"
L="tcleval($::pfd_hold_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -430 20 -450 {lab=a1_u,a1_d}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l5 sig_type=std_logic lab=a1_u,a1_d}
N 20 -370 20 -350 {lab=a_u,a_d}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l6 sig_type=std_logic lab=a_u,a_d}
N -20 -400 -40 -400 {lab=rst}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l7 sig_type=std_logic lab=rst}
N 20 -400 60 -400 {lab=VDD}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1[1:0]
W="tcleval($::pfd_reset_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -230 20 -250 {lab=a_u,a_d}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l9 sig_type=std_logic lab=a_u,a_d}
N 20 -170 20 -150 {lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -20 -200 -40 -200 {lab=rst}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l11 sig_type=std_logic lab=rst}
N 20 -200 60 -200 {lab=VSS}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MP4[1:0]
W="tcleval($::pfd_pull_p_w)"
L="tcleval($::pfd_hold_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 -630 320 -650 {lab=VDD}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 320 -570 320 -550 {lab=b_u,b_d}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l14 sig_type=std_logic lab=b_u,b_d}
N 280 -600 260 -600 {lab=a_u,a_d}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l15 sig_type=std_logic lab=a_u,a_d}
N 320 -600 360 -600 {lab=VDD}
C {devices/lab_pin.sym} 360 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MN2[1:0]
W="tcleval($::pfd_core_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -430 320 -450 {lab=b_u,b_d}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l17 sig_type=std_logic lab=b_u,b_d}
N 320 -370 320 -350 {lab=b1_u,b1_d}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l18 sig_type=std_logic lab=b1_u,b1_d}
N 280 -400 260 -400 {lab=ref,fb}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l19 sig_type=std_logic lab=ref,fb}
N 320 -400 360 -400 {lab=VSS}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN3[1:0]
W="tcleval($::pfd_core_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -230 320 -250 {lab=b1_u,b1_d}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l21 sig_type=std_logic lab=b1_u,b1_d}
N 320 -170 320 -150 {lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 280 -200 260 -200 {lab=a_u,a_d}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l23 sig_type=std_logic lab=a_u,a_d}
N 320 -200 360 -200 {lab=VSS}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Mdrvp[1:0]
W="tcleval($::pfd_drv_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -630 620 -650 {lab=VDD}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 620 -570 620 -550 {lab=xu,xd}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l26 sig_type=std_logic lab=xu,xd}
N 580 -600 560 -600 {lab=b_u,b_d}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l27 sig_type=std_logic lab=b_u,b_d}
N 620 -600 660 -600 {lab=VDD}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=Mdrvn[1:0]
W="tcleval($::pfd_drv_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -430 620 -450 {lab=xu,xd}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l29 sig_type=std_logic lab=xu,xd}
N 620 -370 620 -350 {lab=VSS}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 580 -400 560 -400 {lab=b_u,b_d}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l31 sig_type=std_logic lab=b_u,b_d}
N 620 -400 660 -400 {lab=VSS}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Minvp[1:0]
W="tcleval($::pfd_inv_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 -630 920 -650 {lab=VDD}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 920 -570 920 -550 {lab=p_u,p_d}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l34 sig_type=std_logic lab=p_u,p_d}
N 880 -600 860 -600 {lab=xu,xd}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l35 sig_type=std_logic lab=xu,xd}
N 920 -600 960 -600 {lab=VDD}
C {devices/lab_pin.sym} 960 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=Minvn[1:0]
W="tcleval($::pfd_inv_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -430 920 -450 {lab=p_u,p_d}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l37 sig_type=std_logic lab=p_u,p_d}
N 920 -370 920 -350 {lab=VSS}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 880 -400 860 -400 {lab=xu,xd}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l39 sig_type=std_logic lab=xu,xd}
N 920 -400 960 -400 {lab=VSS}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=Mtgp_u
W="tcleval($::pfd_up_tg_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 -630 1220 -650 {lab=xu}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l41 sig_type=std_logic lab=xu}
N 1220 -570 1220 -550 {lab=q_u}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l42 sig_type=std_logic lab=q_u}
N 1180 -600 1160 -600 {lab=VSS}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1220 -600 1260 -600 {lab=VDD}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=Mtgn_u
W="tcleval($::pfd_up_tg_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -430 1220 -450 {lab=q_u}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l45 sig_type=std_logic lab=q_u}
N 1220 -370 1220 -350 {lab=xu}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l46 sig_type=std_logic lab=xu}
N 1180 -400 1160 -400 {lab=VDD}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1220 -400 1260 -400 {lab=VSS}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mtgp_d
W="tcleval($::pfd_dn_tg_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 -230 1220 -250 {lab=xd}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l105 sig_type=std_logic lab=xd}
N 1220 -170 1220 -150 {lab=q_d}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l106 sig_type=std_logic lab=q_d}
N 1180 -200 1160 -200 {lab=VSS}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 1220 -200 1260 -200 {lab=VDD}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mtgn_d
W="tcleval($::pfd_dn_tg_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=q_d}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l109 sig_type=std_logic lab=q_d}
N 1220 30 1220 50 {lab=xd}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l110 sig_type=std_logic lab=xd}
N 1180 0 1160 0 {lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l111 sig_type=std_logic lab=VDD}
N 1220 0 1260 0 {lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=Mosp[1:0]
W="tcleval($::pfd_out_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 -630 1520 -650 {lab=VDD}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1520 -570 1520 -550 {lab=up,dn}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l50 sig_type=std_logic lab=up,dn}
N 1480 -600 1460 -600 {lab=p_u,p_d}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l51 sig_type=std_logic lab=p_u,p_d}
N 1520 -600 1560 -600 {lab=VDD}
C {devices/lab_pin.sym} 1560 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=Mosn[1:0]
W="tcleval($::pfd_out_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -430 1520 -450 {lab=up,dn}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l53 sig_type=std_logic lab=up,dn}
N 1520 -370 1520 -350 {lab=VSS}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1480 -400 1460 -400 {lab=p_u,p_d}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l55 sig_type=std_logic lab=p_u,p_d}
N 1520 -400 1560 -400 {lab=VSS}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=Mobp[1:0]
W="tcleval($::pfd_out_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 -630 1820 -650 {lab=VDD}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 1820 -570 1820 -550 {lab=upb,dnb}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l58 sig_type=std_logic lab=upb,dnb}
N 1780 -600 1760 -600 {lab=q_u,q_d}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l59 sig_type=std_logic lab=q_u,q_d}
N 1820 -600 1860 -600 {lab=VDD}
C {devices/lab_pin.sym} 1860 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=Mobn[1:0]
W="tcleval($::pfd_out_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -430 1820 -450 {lab=upb,dnb}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l61 sig_type=std_logic lab=upb,dnb}
N 1820 -370 1820 -350 {lab=VSS}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 1780 -400 1760 -400 {lab=q_u,q_d}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=l63 sig_type=std_logic lab=q_u,q_d}
N 1820 -400 1860 -400 {lab=VSS}
C {devices/lab_pin.sym} 1860 -400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=Mk1p[1:0]
W="tcleval($::pfd_keep_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2120 -630 2120 -650 {lab=VDD}
C {devices/lab_pin.sym} 2120 -650 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 2120 -570 2120 -550 {lab=upb,dnb}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l66 sig_type=std_logic lab=upb,dnb}
N 2080 -600 2060 -600 {lab=up,dn}
C {devices/lab_pin.sym} 2060 -600 0 0 {name=l67 sig_type=std_logic lab=up,dn}
N 2120 -600 2160 -600 {lab=VDD}
C {devices/lab_pin.sym} 2160 -600 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=Mk1n[1:0]
W="tcleval($::pfd_keep_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 -430 2120 -450 {lab=upb,dnb}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l69 sig_type=std_logic lab=upb,dnb}
N 2120 -370 2120 -350 {lab=VSS}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 2080 -400 2060 -400 {lab=up,dn}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=l71 sig_type=std_logic lab=up,dn}
N 2120 -400 2160 -400 {lab=VSS}
C {devices/lab_pin.sym} 2160 -400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=Mk2p[1:0]
W="tcleval($::pfd_keep_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2420 -630 2420 -650 {lab=VDD}
C {devices/lab_pin.sym} 2420 -650 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 2420 -570 2420 -550 {lab=up,dn}
C {devices/lab_pin.sym} 2420 -550 0 1 {name=l74 sig_type=std_logic lab=up,dn}
N 2380 -600 2360 -600 {lab=upb,dnb}
C {devices/lab_pin.sym} 2360 -600 0 0 {name=l75 sig_type=std_logic lab=upb,dnb}
N 2420 -600 2460 -600 {lab=VDD}
C {devices/lab_pin.sym} 2460 -600 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=Mk2n[1:0]
W="tcleval($::pfd_keep_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 -430 2420 -450 {lab=up,dn}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l77 sig_type=std_logic lab=up,dn}
N 2420 -370 2420 -350 {lab=VSS}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 2380 -400 2360 -400 {lab=upb,dnb}
C {devices/lab_pin.sym} 2360 -400 0 0 {name=l79 sig_type=std_logic lab=upb,dnb}
N 2420 -400 2460 -400 {lab=VSS}
C {devices/lab_pin.sym} 2460 -400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNa
W="tcleval($::pfd_gate_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 170 20 150 {lab=nand}
C {devices/lab_pin.sym} 20 150 0 1 {name=l81 sig_type=std_logic lab=nand}
N 20 230 20 250 {lab=na1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l82 sig_type=std_logic lab=na1}
N -20 200 -40 200 {lab=xu}
C {devices/lab_pin.sym} -40 200 0 0 {name=l83 sig_type=std_logic lab=xu}
N 20 200 60 200 {lab=VSS}
C {devices/lab_pin.sym} 60 200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNb
W="tcleval($::pfd_gate_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 370 20 350 {lab=na1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l85 sig_type=std_logic lab=na1}
N 20 430 20 450 {lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l86 sig_type=std_logic lab=VSS}
N -20 400 -40 400 {lab=xd}
C {devices/lab_pin.sym} -40 400 0 0 {name=l87 sig_type=std_logic lab=xd}
N 20 400 60 400 {lab=VSS}
C {devices/lab_pin.sym} 60 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPa
W="tcleval($::pfd_gate_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 170 320 150 {lab=VDD}
C {devices/lab_pin.sym} 320 150 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 320 230 320 250 {lab=nand}
C {devices/lab_pin.sym} 320 250 0 1 {name=l90 sig_type=std_logic lab=nand}
N 280 200 260 200 {lab=xu}
C {devices/lab_pin.sym} 260 200 0 0 {name=l91 sig_type=std_logic lab=xu}
N 320 200 360 200 {lab=VDD}
C {devices/lab_pin.sym} 360 200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPb
W="tcleval($::pfd_gate_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 370 320 350 {lab=VDD}
C {devices/lab_pin.sym} 320 350 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 320 430 320 450 {lab=nand}
C {devices/lab_pin.sym} 320 450 0 1 {name=l94 sig_type=std_logic lab=nand}
N 280 400 260 400 {lab=xd}
C {devices/lab_pin.sym} 260 400 0 0 {name=l95 sig_type=std_logic lab=xd}
N 320 400 360 400 {lab=VDD}
C {devices/lab_pin.sym} 360 400 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Mrstp
W="tcleval($::pfd_gate_p_w)"
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 170 620 150 {lab=VDD}
C {devices/lab_pin.sym} 620 150 0 1 {name=l97 sig_type=std_logic lab=VDD}
N 620 230 620 250 {lab=rst}
C {devices/lab_pin.sym} 620 250 0 1 {name=l98 sig_type=std_logic lab=rst}
N 580 200 560 200 {lab=nand}
C {devices/lab_pin.sym} 560 200 0 0 {name=l99 sig_type=std_logic lab=nand}
N 620 200 660 200 {lab=VDD}
C {devices/lab_pin.sym} 660 200 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mrstn
W="tcleval($::pfd_gate_n_w)"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 370 620 350 {lab=rst}
C {devices/lab_pin.sym} 620 350 0 1 {name=l101 sig_type=std_logic lab=rst}
N 620 430 620 450 {lab=VSS}
C {devices/lab_pin.sym} 620 450 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 580 400 560 400 {lab=nand}
C {devices/lab_pin.sym} 560 400 0 0 {name=l103 sig_type=std_logic lab=nand}
N 620 400 660 400 {lab=VSS}
C {devices/lab_pin.sym} 660 400 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=up}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=dnb}
