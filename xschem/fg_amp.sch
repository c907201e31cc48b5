v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pair and active loads} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -180 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -150 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -120 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -90 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -60 0 0 {name=p7 lab=vbp}
C {ipin.sym} 0 -30 0 0 {name=p8 lab=vbn}

T {tail} 140 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=M5 L=1 W=720 nf=36 mult=1 ad=104.4 as=110.2 pd=730.4 ps=771.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {36 bias units, 360 uA: Vdsat 0.12 V leaves 0.2 V of margin at ss_cold} 250 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 90 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 220 120 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 180 120 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 220 150 0 0 {name=l4 lab=tail}

T {input pair, common centroid A B B A / B A A B} 140 240 0 0 0.3 0.3 {}
T {each side 4 x 560/2 lvt, 20 fingers of 28 um (no diffusion over 15 um from the n-tap ring, LU.3): W/L 1120 keeps weak inversion, 4480 um2 of gate puts flicker at 1.8 of 5.8 nV/rtHz at ss_hot (make devices)} 140 270 0 0 0.2 0.2 {}
T {n-wells on the common source, so no body effect at ss_cold} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 380 0 0 {name=M1A L=2 W=560 nf=20 mult=1 ad=81.2 as=81.2 pd=565.8 ps=565.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 220 380 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 180 380 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 220 410 0 0 {name=l8 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 380 0 0 {name=M2A L=2 W=560 nf=20 mult=1 ad=81.2 as=81.2 pd=565.8 ps=565.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 420 380 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 380 380 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 420 410 0 0 {name=l12 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 380 0 0 {name=M2B L=2 W=560 nf=20 mult=1 ad=81.2 as=81.2 pd=565.8 ps=565.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 620 380 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 580 380 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 620 410 0 0 {name=l16 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 380 0 0 {name=M1B L=2 W=560 nf=20 mult=1 ad=81.2 as=81.2 pd=565.8 ps=565.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 820 380 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 780 380 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 820 410 0 0 {name=l20 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 520 0 0 {name=M2C L=2 W=560 nf=20 mult=1 ad=81.2 as=81.2 pd=565.8 ps=565.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 220 520 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 180 520 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 220 550 0 0 {name=l24 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=M1C L=2 W=560 nf=20 mult=1 ad=81.2 as=81.2 pd=565.8 ps=565.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 420 520 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 380 520 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 420 550 0 0 {name=l28 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=M1D L=2 W=560 nf=20 mult=1 ad=81.2 as=81.2 pd=565.8 ps=565.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 620 520 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 580 520 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 620 550 0 0 {name=l32 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 520 0 0 {name=M2D L=2 W=560 nf=20 mult=1 ad=81.2 as=81.2 pd=565.8 ps=565.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 820 520 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 780 520 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 820 550 0 0 {name=l36 lab=outp}

T {loads} 140 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M3 L=20 W=224 nf=8 mult=1 ad=32.48 as=40.6 pd=226.32 ps=282.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {224/20 as 8 fingers of 28/20, two to a drawn unit (28 um keeps all diffusion within 15 um of the p-tap ring, LU.2): L at the model's limit for flicker; W trades thermal noise against the loads' headroom at 0.45 V and ss_hot} 250 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 690 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 220 720 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 180 720 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 220 750 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=M4 L=20 W=224 nf=8 mult=1 ad=32.48 as=40.6 pd=226.32 ps=282.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 620 720 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 580 720 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 620 750 0 0 {name=l44 lab=vss}

T {wire loads} 1000 40 0 0 0.3 0.3 {}
C {capa.sym} 1000 120 0 0 {name=CW1 value=80f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 90 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1000 150 0 0 {name=l46 lab=vss}
C {capa.sym} 1100 120 0 0 {name=CW2 value=80f m=1 lvs_ignore=open}
C {lab_pin.sym} 1100 90 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1100 150 0 0 {name=l48 lab=vss}
C {capa.sym} 1200 120 0 0 {name=CW3 value=150f m=1 lvs_ignore=open}
C {lab_pin.sym} 1200 90 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 1200 150 0 0 {name=l50 lab=vss}
C {capa.sym} 1300 120 0 0 {name=CW4 value=60f m=1 lvs_ignore=open}
C {lab_pin.sym} 1300 90 0 0 {name=l51 lab=inp}
C {lab_pin.sym} 1300 150 0 0 {name=l52 lab=vss}
C {capa.sym} 1400 120 0 0 {name=CW5 value=60f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 90 0 0 {name=l53 lab=inn}
C {lab_pin.sym} 1400 150 0 0 {name=l54 lab=vss}

T {Miller compensation} 1000 240 0 0 0.3 0.3 {}
T {The error amplifier drives vbn from a high impedance, so the common-mode loop's dominant pole sits there and the outputs' pole splits away, pad or not} 1000 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 360 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 330 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 1100 390 0 0 {name=l56 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 360 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF each} 1250 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 330 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1200 390 0 0 {name=l58 lab=vbn}

