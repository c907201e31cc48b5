v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -160 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=test_out}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=sel_outp}
C {ipin.sym} -400 -40 0 0 {name=p7 lab=sel_outn}
T {outp channel} 0 -180 0 0 0.4 0.4 {}
T {outn channel} 900 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=outp_enable}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=test_out}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {W=2 for Ron 1.1k at ss_hot, 0.45 V (limit 2k)} 120 -15 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 2 0 {name=l5 sig_type=std_logic lab=test_out}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=outp_disable}
C {lab_pin.sym} 20 230 2 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 200 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {W=1: conducts little at 0.45 to 0.55 V; small for load} 120 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=sel_outp}
C {lab_pin.sym} 20 430 2 0 {name=l11 sig_type=std_logic lab=outp_off}
C {lab_pin.sym} 20 400 2 0 {name=l12 sig_type=std_logic lab=vddd}
T {W=2: pulls outp_off up fast, so M1 turns off first} 120 385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M4 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l13 sig_type=std_logic lab=outp_off}
C {lab_pin.sym} -20 500 0 0 {name=l14 sig_type=std_logic lab=sel_outp}
C {lab_pin.sym} 20 530 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 2 0 {name=l16 sig_type=std_logic lab=vss}
T {W/L=0.42/2: weak, holds outp_off high while sel_outp floats, and slows the make} 120 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mpullup_enable_outp L=6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 2 0 {name=l17 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 700 0 0 {name=l18 sig_type=std_logic lab=outp_off}
C {lab_pin.sym} 20 730 2 0 {name=l19 sig_type=std_logic lab=outp_enable}
C {lab_pin.sym} 20 700 2 0 {name=l20 sig_type=std_logic lab=vddd}
T {W/L=0.42/6: weak, turns M1 on slowly for break-before-make} 120 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mpulldown_enable_outp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 2 0 {name=l21 sig_type=std_logic lab=outp_enable}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=outp_off}
C {lab_pin.sym} 20 830 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 2 0 {name=l24 sig_type=std_logic lab=vss}
T {W=1: strong, turns M1 off fast} 120 785 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=outn_enable}
C {lab_pin.sym} 920 30 2 0 {name=l27 sig_type=std_logic lab=test_out}
C {lab_pin.sym} 920 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {W=2 for Ron 1.1k at ss_hot, 0.45 V (limit 2k)} 1020 -15 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 2 0 {name=l29 sig_type=std_logic lab=test_out}
C {lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=outn_disable}
C {lab_pin.sym} 920 230 2 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 200 2 0 {name=l32 sig_type=std_logic lab=vddd}
T {W=1: conducts little at 0.45 to 0.55 V; small for load} 1020 185 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 2 0 {name=l33 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 400 0 0 {name=l34 sig_type=std_logic lab=sel_outn}
C {lab_pin.sym} 920 430 2 0 {name=l35 sig_type=std_logic lab=outn_off}
C {lab_pin.sym} 920 400 2 0 {name=l36 sig_type=std_logic lab=vddd}
T {W=2: pulls outn_off up fast, so M7 turns off first} 1020 385 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M10 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 2 0 {name=l37 sig_type=std_logic lab=outn_off}
C {lab_pin.sym} 880 500 0 0 {name=l38 sig_type=std_logic lab=sel_outn}
C {lab_pin.sym} 920 530 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 2 0 {name=l40 sig_type=std_logic lab=vss}
T {W/L=0.42/2: weak, holds outn_off high while sel_outn floats, and slows the make} 1020 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=Mpullup_enable_outn L=6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 2 0 {name=l41 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 700 0 0 {name=l42 sig_type=std_logic lab=outn_off}
C {lab_pin.sym} 920 730 2 0 {name=l43 sig_type=std_logic lab=outn_enable}
C {lab_pin.sym} 920 700 2 0 {name=l44 sig_type=std_logic lab=vddd}
T {W/L=0.42/6: weak, turns M7 on slowly for break-before-make} 1020 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Mpulldown_enable_outn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 2 0 {name=l45 sig_type=std_logic lab=outn_enable}
C {lab_pin.sym} 880 800 0 0 {name=l46 sig_type=std_logic lab=outn_off}
C {lab_pin.sym} 920 830 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 2 0 {name=l48 sig_type=std_logic lab=vss}
T {W=1: strong, turns M7 off fast} 1020 785 0 0 0.25 0.25 {}
T {Select pull-downs and PMOS gate drivers} 0 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mpullup_disable_outp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 2 0 {name=l51 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1000 0 0 {name=l52 sig_type=std_logic lab=sel_outp}
C {lab_pin.sym} 20 1030 2 0 {name=l53 sig_type=std_logic lab=outp_disable}
C {lab_pin.sym} 20 1000 2 0 {name=l54 sig_type=std_logic lab=vddd}
T {W=1: strong, turns M2 off fast} 120 985 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mpulldown_disable_outp L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 2 0 {name=l55 sig_type=std_logic lab=outp_disable}
C {lab_pin.sym} -20 1100 0 0 {name=l56 sig_type=std_logic lab=sel_outp}
C {lab_pin.sym} 20 1130 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 2 0 {name=l58 sig_type=std_logic lab=vss}
T {W/L=0.42/12: weak, turns M2 on slowly for break-before-make} 120 1085 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mselect_pulldown_outp L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l59 sig_type=std_logic lab=sel_outp}
C {lab_pin.sym} -20 1300 0 0 {name=l60 sig_type=std_logic lab=outp_off}
C {lab_pin.sym} 20 1330 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 2 0 {name=l62 sig_type=std_logic lab=vss}
T {W/L=0.42/2: holds sel_outp low while vddd ramps, yet the controller still drives sel_outp to 0.9 vddd against it; off while sel_outp is high} 120 1285 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=Mpullup_disable_outn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 2 0 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 1000 0 0 {name=l64 sig_type=std_logic lab=sel_outn}
C {lab_pin.sym} 920 1030 2 0 {name=l65 sig_type=std_logic lab=outn_disable}
C {lab_pin.sym} 920 1000 2 0 {name=l66 sig_type=std_logic lab=vddd}
T {W=1: strong, turns M8 off fast} 1020 985 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=Mpulldown_disable_outn L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1070 2 0 {name=l67 sig_type=std_logic lab=outn_disable}
C {lab_pin.sym} 880 1100 0 0 {name=l68 sig_type=std_logic lab=sel_outn}
C {lab_pin.sym} 920 1130 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1100 2 0 {name=l70 sig_type=std_logic lab=vss}
T {W/L=0.42/12: weak, turns M8 on slowly for break-before-make} 1020 1085 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Mselect_pulldown_outn L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 2 0 {name=l71 sig_type=std_logic lab=sel_outn}
C {lab_pin.sym} 880 1300 0 0 {name=l72 sig_type=std_logic lab=outn_off}
C {lab_pin.sym} 920 1330 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1300 2 0 {name=l74 sig_type=std_logic lab=vss}
T {W/L=0.42/2: holds sel_outn low while vddd ramps, yet the controller still drives sel_outn to 0.9 vddd against it; off while sel_outn is high} 1020 1285 0 0 0.25 0.25 {}
