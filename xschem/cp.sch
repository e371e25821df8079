v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mdn
W="tcleval($::cp_dn_w)"
L="tcleval($::cp_dn_l)"
nf=1
mult="tcleval($::cp_dn_fingers)"
model=nfet_01v8
spiceprefix=X
}
N 20 370 20 350 {lab=dn_x}
C {devices/lab_pin.sym} 20 350 0 1 {name=l1 sig_type=std_logic lab=dn_x}
N 20 430 20 450 {lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -20 400 -40 400 {lab=nbias}
C {devices/lab_pin.sym} -40 400 0 0 {name=l3 sig_type=std_logic lab=nbias}
N 20 400 60 400 {lab=VSS}
C {devices/lab_pin.sym} 60 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mdnc
W="tcleval($::cp_ncas_w)"
L="tcleval($::cp_ncas_l)"
nf=1
mult="tcleval($::cp_ncas_fingers)"
model=nfet_01v8
spiceprefix=X
}
N 20 170 20 150 {lab=dn_d}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=dn_d}
N 20 230 20 250 {lab=dn_x}
C {devices/lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=dn_x}
N -20 200 -40 200 {lab=vcasn}
C {devices/lab_pin.sym} -40 200 0 0 {name=l7 sig_type=std_logic lab=vcasn}
N 20 200 60 200 {lab=VSS}
C {devices/lab_pin.sym} 60 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Msdv
W="tcleval($::cp_nswitch_w)"
L="tcleval($::cp_nswitch_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -180 -30 -180 -50 {lab=vctrl}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l9 sig_type=std_logic lab=vctrl}
N -180 30 -180 50 {lab=dn_d}
C {devices/lab_pin.sym} -180 50 0 1 {name=l10 sig_type=std_logic lab=dn_d}
N -220 0 -240 0 {lab=dn}
C {devices/lab_pin.sym} -240 0 0 0 {name=l11 sig_type=std_logic lab=dn}
N -180 0 -140 0 {lab=VSS}
C {devices/lab_pin.sym} -140 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Msdi
W="tcleval($::cp_nswitch_w)"
L="tcleval($::cp_nswitch_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 220 -30 220 -50 {lab=idle}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l13 sig_type=std_logic lab=idle}
N 220 30 220 50 {lab=dn_d}
C {devices/lab_pin.sym} 220 50 0 1 {name=l14 sig_type=std_logic lab=dn_d}
N 180 0 160 0 {lab=dnb}
C {devices/lab_pin.sym} 160 0 0 0 {name=l15 sig_type=std_logic lab=dnb}
N 220 0 260 0 {lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mup
W="tcleval($::cp_up_w)"
L="tcleval($::cp_up_l)"
nf=1
mult="tcleval($::cp_up_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 20 -630 20 -650 {lab=VDD}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 20 -570 20 -550 {lab=up_x}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l18 sig_type=std_logic lab=up_x}
N -20 -600 -40 -600 {lab=pbias}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l19 sig_type=std_logic lab=pbias}
N 20 -600 60 -600 {lab=VDD}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mupc
W="tcleval($::cp_pcas_w)"
L="tcleval($::cp_pcas_l)"
nf=1
mult="tcleval($::cp_pcas_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 20 -430 20 -450 {lab=up_x}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l21 sig_type=std_logic lab=up_x}
N 20 -370 20 -350 {lab=up_d}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l22 sig_type=std_logic lab=up_d}
N -20 -400 -40 -400 {lab=vcasp}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l23 sig_type=std_logic lab=vcasp}
N 20 -400 60 -400 {lab=VDD}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=Msuv
W="tcleval($::cp_pswitch_w)"
L="tcleval($::cp_pswitch_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -180 -230 -180 -250 {lab=up_d}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l25 sig_type=std_logic lab=up_d}
N -180 -170 -180 -150 {lab=vctrl}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l26 sig_type=std_logic lab=vctrl}
N -220 -200 -240 -200 {lab=upb}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l27 sig_type=std_logic lab=upb}
N -180 -200 -140 -200 {lab=VDD}
C {devices/lab_pin.sym} -140 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Msui
W="tcleval($::cp_pswitch_w)"
L="tcleval($::cp_pswitch_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 220 -230 220 -250 {lab=up_d}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l29 sig_type=std_logic lab=up_d}
N 220 -170 220 -150 {lab=idle}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l30 sig_type=std_logic lab=idle}
N 180 -200 160 -200 {lab=up}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l31 sig_type=std_logic lab=up}
N 220 -200 260 -200 {lab=VDD}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mrn
W="tcleval($::cp_dn_w)"
L="tcleval($::cp_dn_l)"
nf=1
mult="tcleval($::cp_dn_fingers)"
model=nfet_01v8
spiceprefix=X
}
N 620 370 620 350 {lab=ref_x}
C {devices/lab_pin.sym} 620 350 0 1 {name=l33 sig_type=std_logic lab=ref_x}
N 620 430 620 450 {lab=VSS}
C {devices/lab_pin.sym} 620 450 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 580 400 560 400 {lab=nbias}
C {devices/lab_pin.sym} 560 400 0 0 {name=l35 sig_type=std_logic lab=nbias}
N 620 400 660 400 {lab=VSS}
C {devices/lab_pin.sym} 660 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mrnc
W="tcleval($::cp_ncas_w)"
L="tcleval($::cp_ncas_l)"
nf=1
mult="tcleval($::cp_ncas_fingers)"
model=nfet_01v8
spiceprefix=X
}
N 620 170 620 150 {lab=pbias}
C {devices/lab_pin.sym} 620 150 0 1 {name=l37 sig_type=std_logic lab=pbias}
N 620 230 620 250 {lab=ref_x}
C {devices/lab_pin.sym} 620 250 0 1 {name=l38 sig_type=std_logic lab=ref_x}
N 580 200 560 200 {lab=vcasn}
C {devices/lab_pin.sym} 560 200 0 0 {name=l39 sig_type=std_logic lab=vcasn}
N 620 200 660 200 {lab=VSS}
C {devices/lab_pin.sym} 660 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mrpc
W="tcleval($::cp_pcas_w)"
L="tcleval($::cp_pcas_l)"
nf=1
mult="tcleval($::cp_pcas_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 620 -430 620 -450 {lab=ref_p}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l41 sig_type=std_logic lab=ref_p}
N 620 -370 620 -350 {lab=pbias}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l42 sig_type=std_logic lab=pbias}
N 580 -400 560 -400 {lab=vcasp}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l43 sig_type=std_logic lab=vcasp}
N 620 -400 660 -400 {lab=VDD}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Mrp
W="tcleval($::cp_up_w)"
L="tcleval($::cp_up_l)"
nf=1
mult="tcleval($::cp_up_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 620 -630 620 -650 {lab=VDD}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 620 -570 620 -550 {lab=ref_p}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l46 sig_type=std_logic lab=ref_p}
N 580 -600 560 -600 {lab=pbias}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l47 sig_type=std_logic lab=pbias}
N 620 -600 660 -600 {lab=VDD}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mcn
W="tcleval($::cp_bias_sink_w)"
L="tcleval($::cp_dn_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 370 920 350 {lab=vcasp}
C {devices/lab_pin.sym} 920 350 0 1 {name=l49 sig_type=std_logic lab=vcasp}
N 920 430 920 450 {lab=VSS}
C {devices/lab_pin.sym} 920 450 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 880 400 860 400 {lab=nbias}
C {devices/lab_pin.sym} 860 400 0 0 {name=l51 sig_type=std_logic lab=nbias}
N 920 400 960 400 {lab=VSS}
C {devices/lab_pin.sym} 960 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Mcp
W="tcleval($::cp_pcas_diode_w)"
L="tcleval($::cp_pcas_diode_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 -630 920 -650 {lab=VDD}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 920 -570 920 -550 {lab=vcasp}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l54 sig_type=std_logic lab=vcasp}
N 880 -600 860 -600 {lab=vcasp}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l55 sig_type=std_logic lab=vcasp}
N 920 -600 960 -600 {lab=VDD}
C {devices/lab_pin.sym} 960 -600 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -600 0 0 {name=Mcm
W="tcleval($::cp_pcas_diode_w)"
L="tcleval($::cp_pcas_diode_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1170 -630 1170 -650 {lab=VDD}
C {devices/lab_pin.sym} 1170 -650 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 1170 -570 1170 -550 {lab=vcasn}
C {devices/lab_pin.sym} 1170 -550 0 1 {name=l58 sig_type=std_logic lab=vcasn}
N 1130 -600 1110 -600 {lab=vcasp}
C {devices/lab_pin.sym} 1110 -600 0 0 {name=l59 sig_type=std_logic lab=vcasp}
N 1170 -600 1210 -600 {lab=VDD}
C {devices/lab_pin.sym} 1210 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 400 0 0 {name=Mcd
W="tcleval($::cp_ncas_diode_w)"
L="tcleval($::cp_ncas_diode_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1170 370 1170 350 {lab=vcasn}
C {devices/lab_pin.sym} 1170 350 0 1 {name=l61 sig_type=std_logic lab=vcasn}
N 1170 430 1170 450 {lab=VSS}
C {devices/lab_pin.sym} 1170 450 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 1130 400 1110 400 {lab=vcasn}
C {devices/lab_pin.sym} 1110 400 0 0 {name=l63 sig_type=std_logic lab=vcasn}
N 1170 400 1210 400 {lab=VSS}
C {devices/lab_pin.sym} 1210 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=Mbt
W="tcleval($::cp_buf_ntail_w)"
L="tcleval($::cp_dn_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1620 370 1620 350 {lab=btn}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l65 sig_type=std_logic lab=btn}
N 1620 430 1620 450 {lab=VSS}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 1580 400 1560 400 {lab=nbias}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l67 sig_type=std_logic lab=nbias}
N 1620 400 1660 400 {lab=VSS}
C {devices/lab_pin.sym} 1660 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 200 0 0 {name=Mbn1
W="tcleval($::cp_buf_npair_w)"
L="tcleval($::cp_buf_npair_l)"
nf=1
mult="tcleval($::cp_buf_npair_fingers)"
model=nfet_01v8
spiceprefix=X
}
N 1470 170 1470 150 {lab=bnl}
C {devices/lab_pin.sym} 1470 150 0 1 {name=l69 sig_type=std_logic lab=bnl}
N 1470 230 1470 250 {lab=btn}
C {devices/lab_pin.sym} 1470 250 0 1 {name=l70 sig_type=std_logic lab=btn}
N 1430 200 1410 200 {lab=vctrl}
C {devices/lab_pin.sym} 1410 200 0 0 {name=l71 sig_type=std_logic lab=vctrl}
N 1470 200 1510 200 {lab=VSS}
C {devices/lab_pin.sym} 1510 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 200 0 0 {name=Mbn2
W="tcleval($::cp_buf_npair_w)"
L="tcleval($::cp_buf_npair_l)"
nf=1
mult="tcleval($::cp_buf_npair_fingers)"
model=nfet_01v8
spiceprefix=X
}
N 1770 170 1770 150 {lab=idle}
C {devices/lab_pin.sym} 1770 150 0 1 {name=l73 sig_type=std_logic lab=idle}
N 1770 230 1770 250 {lab=btn}
C {devices/lab_pin.sym} 1770 250 0 1 {name=l74 sig_type=std_logic lab=btn}
N 1730 200 1710 200 {lab=idle}
C {devices/lab_pin.sym} 1710 200 0 0 {name=l75 sig_type=std_logic lab=idle}
N 1770 200 1810 200 {lab=VSS}
C {devices/lab_pin.sym} 1810 200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=Mbl1
W="tcleval($::cp_buf_pload_w)"
L="tcleval($::cp_buf_pload_l)"
nf=1
mult="tcleval($::cp_buf_pload_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 1470 -30 1470 -50 {lab=VDD}
C {devices/lab_pin.sym} 1470 -50 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 1470 30 1470 50 {lab=bnl}
C {devices/lab_pin.sym} 1470 50 0 1 {name=l78 sig_type=std_logic lab=bnl}
N 1430 0 1410 0 {lab=bnl}
C {devices/lab_pin.sym} 1410 0 0 0 {name=l79 sig_type=std_logic lab=bnl}
N 1470 0 1510 0 {lab=VDD}
C {devices/lab_pin.sym} 1510 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=Mbl2
W="tcleval($::cp_buf_pload_w)"
L="tcleval($::cp_buf_pload_l)"
nf=1
mult="tcleval($::cp_buf_pload_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 1770 -30 1770 -50 {lab=VDD}
C {devices/lab_pin.sym} 1770 -50 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 1770 30 1770 50 {lab=idle}
C {devices/lab_pin.sym} 1770 50 0 1 {name=l82 sig_type=std_logic lab=idle}
N 1730 0 1710 0 {lab=bnl}
C {devices/lab_pin.sym} 1710 0 0 0 {name=l83 sig_type=std_logic lab=bnl}
N 1770 0 1810 0 {lab=VDD}
C {devices/lab_pin.sym} 1810 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=Mbpt
W="tcleval($::cp_up_w)"
L="tcleval($::cp_up_l)"
nf=1
mult="tcleval($::cp_buf_ptail_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 2220 -630 2220 -650 {lab=VDD}
C {devices/lab_pin.sym} 2220 -650 0 1 {name=l85 sig_type=std_logic lab=VDD}
N 2220 -570 2220 -550 {lab=btp}
C {devices/lab_pin.sym} 2220 -550 0 1 {name=l86 sig_type=std_logic lab=btp}
N 2180 -600 2160 -600 {lab=pbias}
C {devices/lab_pin.sym} 2160 -600 0 0 {name=l87 sig_type=std_logic lab=pbias}
N 2220 -600 2260 -600 {lab=VDD}
C {devices/lab_pin.sym} 2260 -600 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -400 0 0 {name=Mbp1
W="tcleval($::cp_buf_ppair_w)"
L="tcleval($::cp_buf_ppair_l)"
nf=1
mult="tcleval($::cp_buf_ppair_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 2070 -430 2070 -450 {lab=btp}
C {devices/lab_pin.sym} 2070 -450 0 1 {name=l89 sig_type=std_logic lab=btp}
N 2070 -370 2070 -350 {lab=bpl}
C {devices/lab_pin.sym} 2070 -350 0 1 {name=l90 sig_type=std_logic lab=bpl}
N 2030 -400 2010 -400 {lab=vctrl}
C {devices/lab_pin.sym} 2010 -400 0 0 {name=l91 sig_type=std_logic lab=vctrl}
N 2070 -400 2110 -400 {lab=btp}
C {devices/lab_pin.sym} 2110 -400 0 1 {name=l92 sig_type=std_logic lab=btp}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -400 0 0 {name=Mbp2
W="tcleval($::cp_buf_ppair_w)"
L="tcleval($::cp_buf_ppair_l)"
nf=1
mult="tcleval($::cp_buf_ppair_fingers)"
model=pfet_01v8
spiceprefix=X
}
N 2370 -430 2370 -450 {lab=btp}
C {devices/lab_pin.sym} 2370 -450 0 1 {name=l93 sig_type=std_logic lab=btp}
N 2370 -370 2370 -350 {lab=idle}
C {devices/lab_pin.sym} 2370 -350 0 1 {name=l94 sig_type=std_logic lab=idle}
N 2330 -400 2310 -400 {lab=idle}
C {devices/lab_pin.sym} 2310 -400 0 0 {name=l95 sig_type=std_logic lab=idle}
N 2370 -400 2410 -400 {lab=btp}
C {devices/lab_pin.sym} 2410 -400 0 1 {name=l96 sig_type=std_logic lab=btp}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -200 0 0 {name=Mbk1
W="tcleval($::cp_buf_nload_w)"
L="tcleval($::cp_buf_nload_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2070 -230 2070 -250 {lab=bpl}
C {devices/lab_pin.sym} 2070 -250 0 1 {name=l97 sig_type=std_logic lab=bpl}
N 2070 -170 2070 -150 {lab=VSS}
C {devices/lab_pin.sym} 2070 -150 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 2030 -200 2010 -200 {lab=bpl}
C {devices/lab_pin.sym} 2010 -200 0 0 {name=l99 sig_type=std_logic lab=bpl}
N 2070 -200 2110 -200 {lab=VSS}
C {devices/lab_pin.sym} 2110 -200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -200 0 0 {name=Mbk2
W="tcleval($::cp_buf_nload_w)"
L="tcleval($::cp_buf_nload_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2370 -230 2370 -250 {lab=idle}
C {devices/lab_pin.sym} 2370 -250 0 1 {name=l101 sig_type=std_logic lab=idle}
N 2370 -170 2370 -150 {lab=VSS}
C {devices/lab_pin.sym} 2370 -150 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 2330 -200 2310 -200 {lab=bpl}
C {devices/lab_pin.sym} 2310 -200 0 0 {name=l103 sig_type=std_logic lab=bpl}
N 2370 -200 2410 -200 {lab=VSS}
C {devices/lab_pin.sym} 2410 -200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=up}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=upb}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -600 -320 0 0 {name=p8 lab=vctrl}
