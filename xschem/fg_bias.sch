v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror from the 10 uA reference, enable and start-up timer} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -210 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -180 0 0 {name=p3 lab=iref}
C {ipin.sym} 0 -150 0 0 {name=p4 lab=en}
C {opin.sym} 0 -120 0 0 {name=p5 lab=vbp}
C {opin.sym} 0 -90 0 0 {name=p6 lab=enb}
C {opin.sym} 0 -60 0 0 {name=p7 lab=bypass}

T {reference diode} 140 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=MB L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit 20/1: L=1 keeps the copies within a few % over their Vds spread} 250 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 10 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 220 40 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 180 40 0 0 {name=l3 lab=diode}
C {lab_pin.sym} 220 70 0 0 {name=l4 lab=diode}

T {gate filter} 140 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 240 0 0 {name=RF W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {100 kOhm with CF: 0.9 MHz pole keeps the iref pin's noise off the tails} 250 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 210 0 0 {name=l5 lab=diode}
C {lab_pin.sym} 200 270 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 180 240 0 0 {name=l7 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 360 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF to vdda, so vsg of the tails holds against supply ripple} 250 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 330 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 200 390 0 0 {name=l9 lab=vdda}

T {enable, from vddd to vdda levels} 800 -40 0 0 0.3 0.3 {}
T {en comes from vddd, which can sit 0.36 V under vdda, so it drives NMOS gates and this inverter only} 800 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=MI1P L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/2: at 0.36 V of Vsg it leaks nA against the NMOS} 950 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 50 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} 920 80 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 880 80 0 0 {name=l12 lab=en}
C {lab_pin.sym} 920 110 0 0 {name=l13 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 920 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 180 0 0 {name=l16 lab=en}
C {lab_pin.sym} 920 210 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 80 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 50 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 1120 80 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1080 80 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 1120 110 0 0 {name=l21 lab=ena}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 150 0 0 {name=l22 lab=ena}
C {lab_pin.sym} 1120 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1080 180 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 1120 210 0 0 {name=l25 lab=vss}

T {power-down switches} 800 300 0 0 0.3 0.3 {}
T {The iref pin is cut off and vbp pulled to vdda, so neither the diode nor the filter stays on the pin and every tail is off.} 800 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 920 440 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 880 440 0 0 {name=l28 lab=ena}
C {lab_pin.sym} 920 470 0 0 {name=l29 lab=diode}
C {sky130_fd_pr/pfet_01v8.sym} 1100 440 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {transmission gate: the pin sits near 1 V, where either half alone is weak at ss_cold} 1150 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 410 0 0 {name=l30 lab=diode}
C {lab_pin.sym} 1120 440 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 1080 440 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 1120 470 0 0 {name=l33 lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/0.15: pulls vbp and its 1.8 pF to vdda within a microsecond} 950 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 550 0 0 {name=l34 lab=vdda}
C {lab_pin.sym} 920 580 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 880 580 0 0 {name=l36 lab=ena}
C {lab_pin.sym} 920 610 0 0 {name=l37 lab=vbp}

T {start-up timer} 800 700 0 0 0.3 0.3 {}
T {bypass stays high for 14 to 29 us after en rises (wakeup bench, schematic, at tt, ss_cold and ff_hot), past the end of a 10 us supply ramp at ss, while the reference filter in fg_cmfb is charged past its resistor} 800 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 840 0 0 {name=MT L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/20 on vbp: about 28 nA} 950 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 810 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 920 840 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 880 840 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 920 870 0 0 {name=l41 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 860 0 0 {name=CT model=cap_mim_m3_1 W=30 L=16 MF=1 spiceprefix=X}
T {0.98 pF} 1150 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 830 0 0 {name=l42 lab=ramp}
C {lab_pin.sym} 1100 890 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 980 0 0 {name=MR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the ramp at vss in power-down} 950 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 950 0 0 {name=l44 lab=ramp}
C {lab_pin.sym} 920 980 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 880 980 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 920 1010 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 940 0 0 {name=MI3P L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.5 over 0.42/2: the threshold sits near 0.55 vdda, so bypass holds longer; long L keeps the slow crossing's current small} 1350 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 910 0 0 {name=l48 lab=vdda}
C {lab_pin.sym} 1320 940 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 1280 940 0 0 {name=l50 lab=ramp}
C {lab_pin.sym} 1320 970 0 0 {name=l51 lab=bypass}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1040 0 0 {name=MI3N L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l52 lab=bypass}
C {lab_pin.sym} 1320 1040 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l54 lab=ramp}
C {lab_pin.sym} 1320 1070 0 0 {name=l55 lab=vss}
