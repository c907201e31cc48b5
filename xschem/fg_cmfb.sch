v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode loop} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -180 0 0 {name=p3 lab=outp}
C {ipin.sym} 0 -150 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=vbp}
C {opin.sym} 0 -90 0 0 {name=p6 lab=vbn}
C {ipin.sym} 0 -60 0 0 {name=p7 lab=enb}
C {ipin.sym} 0 -30 0 0 {name=p8 lab=bypass}

T {sense, 500 kOhm a side} 160 0 0 0 0.3 0.3 {}
T {4 x 125 kOhm: large against the 36 kOhm of rds1 // rds3, so gain drops under 1 dB} 160 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RSp1 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=RSp2 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 220 0 0 {name=RSp3 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 280 0 0 {name=RSp4 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 200 310 0 0 {name=l2 lab=vcm_sense}
N 180 100 180 280 {lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RSn1 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 160 0 0 {name=RSn2 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 220 0 0 {name=RSn3 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 280 0 0 {name=RSn4 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l4 lab=outn}
C {lab_pin.sym} 400 310 0 0 {name=l5 lab=vcm_sense}
N 380 100 380 280 {lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CSP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 600 230 0 0 {name=l102 lab=vcm_sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CSN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 700 230 0 0 {name=l104 lab=vcm_sense}
T {0.2 pF across each sense arm swamps the error amplifier's input capacitance} 560 260 0 0 0.2 0.2 {}

T {reference, vdda x 5/18} 160 400 0 0 0.3 0.3 {}
T {18 equal 50 kOhm units, 2 uA at 1.8 V; equal units keep the ratio over corners} 160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RD1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 560 0 0 {name=RD2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 620 0 0 {name=RD3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 680 0 0 {name=RD4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 740 0 0 {name=RD5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=RD6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 860 0 0 {name=RD7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 920 0 0 {name=RD8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=RD9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1040 0 0 {name=RD10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1100 0 0 {name=RD11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1160 0 0 {name=RD12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1220 0 0 {name=RD13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1280 0 0 {name=RD14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1340 0 0 {name=RD15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RD16 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1460 0 0 {name=RD17 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1520 0 0 {name=RD18 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l105 lab=dtop}
C {lab_pin.sym} 200 1250 0 1 {name=l106 lab=vtap}
C {lab_pin.sym} 200 1550 0 0 {name=l107 lab=vss}
N 180 500 180 1520 {lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l108 lab=vss}

T {error amplifier} 860 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M8 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.4 bias unit, 4 uA: enough to slew vbn in start-up} 1050 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l111 lab=vdda}
C {lab_pin.sym} 1020 100 0 1 {name=l112 lab=vdda}
C {lab_pin.sym} 980 100 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1020 130 0 0 {name=l114 lab=etail}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=RG6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 0 {name=l115 lab=etail}
C {lab_pin.sym} 900 280 0 0 {name=l116 lab=s6}
C {lab_pin.sym} 880 250 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 250 0 0 {name=RG7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {100 kOhm degeneration cuts gm to about 9 uS, which sets the loop crossover with the Miller capacitors in fg_amp} 1150 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 220 0 0 {name=l118 lab=etail}
C {lab_pin.sym} 1100 280 0 0 {name=l119 lab=s7}
C {lab_pin.sym} 1080 250 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 380 0 0 {name=M6 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 350 0 0 {name=l121 lab=s6}
C {lab_pin.sym} 900 380 0 1 {name=l122 lab=etail}
C {lab_pin.sym} 860 380 0 0 {name=l123 lab=vcm_sense}
C {lab_pin.sym} 900 410 0 0 {name=l124 lab=emir}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 380 0 0 {name=M7 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4/4 lvt: 16 um2 of gate for offset, low Vsg for headroom at 0.45 V; one well on etail with M6} 1130 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 350 0 0 {name=l125 lab=s7}
C {lab_pin.sym} 1100 380 0 1 {name=l126 lab=etail}
C {lab_pin.sym} 1060 380 0 0 {name=l127 lab=vcm_ref}
C {lab_pin.sym} 1100 410 0 0 {name=l128 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=M9 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l129 lab=emir}
C {lab_pin.sym} 900 520 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l131 lab=emir}
C {lab_pin.sym} 900 550 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=M10 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/4 mirror: long L for output resistance at the high-impedance vbn} 1130 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 490 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 1100 520 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1060 520 0 0 {name=l135 lab=emir}
C {lab_pin.sym} 1100 550 0 0 {name=l136 lab=vss}

T {wire loads} 1260 300 0 0 0.3 0.3 {}
C {capa.sym} 1300 380 0 0 {name=CW1 value=40f m=1 lvs_ignore=open}
C {lab_pin.sym} 1300 350 0 0 {name=l141 lab=vcm_sense}
C {lab_pin.sym} 1300 410 0 0 {name=l142 lab=vss}
C {capa.sym} 1400 380 0 0 {name=CW2 value=150f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 350 0 0 {name=l143 lab=vbn}
C {lab_pin.sym} 1400 410 0 0 {name=l144 lab=vss}
C {capa.sym} 1500 380 0 0 {name=CW3 value=30f m=1 lvs_ignore=open}
C {lab_pin.sym} 1500 350 0 0 {name=l145 lab=vcm_ref}
C {lab_pin.sym} 1500 410 0 0 {name=l146 lab=vss}

T {reference filter} 560 420 0 0 0.3 0.3 {}
T {The divider's ripple reaches the outputs as common mode, and mismatch turns a few % of it differential, so vcm_ref is low-passed; at DC it stays vdda x 5/18.} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 560 0 0 {name=RR1 W=0.35 L=325 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 530 0 0 {name=ln2a lab=vtap}
C {lab_pin.sym} 580 560 0 0 {name=ln2c lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 620 0 0 {name=RR2 W=0.35 L=325 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 620 0 0 {name=ln6c lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 680 0 0 {name=RR3 W=0.35 L=325 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 680 0 0 {name=ln10c lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 740 0 0 {name=RR4 W=0.35 L=325 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 740 0 0 {name=ln14c lab=vss}
C {lab_pin.sym} 600 770 0 0 {name=ln34b lab=vcm_ref}
T {4 x 2.4 MOhm of the 2 kOhm/sq poly, 9.6 MOhm in all at tt: a quarter of the area of the 320 Ohm/sq resistor} 650 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CR1 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 700 0 0 {name=CR2 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 670 0 0 {name=ln39c lab=vcm_ref}
C {lab_pin.sym} 960 730 0 0 {name=ln39d lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 700 0 0 {name=CR3 model=cap_mim_m3_1 W=30 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=ln39e lab=vcm_ref}
C {lab_pin.sym} 1120 730 0 0 {name=ln39f lab=vss}
C {lab_pin.sym} 800 670 0 0 {name=ln39a lab=vcm_ref}
C {lab_pin.sym} 800 730 0 0 {name=ln39b lab=vss}
T {4.3 pF: two 30 x 27 um (the kit draws no MIM over 30 um a side) and one 30 x 16 um, each where the drawn core has field; with 9.6 MOhm the pole sits at 3.9 kHz at tt and 5.2 kHz at ff_cold (an .ac of the filter alone)} 1170 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MBY L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=ln44a lab=vtap}
C {lab_pin.sym} 820 900 0 1 {name=ln44b lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=ln44c lab=bypass}
C {lab_pin.sym} 820 930 0 0 {name=ln44d lab=vcm_ref}
T {shorts the filter resistor while fg_bias's timer runs, so start-up waits on the divider alone} 850 890 0 0 0.2 0.2 {}
T {power-down} 560 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1140 0 0 {name=MDS L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1110 0 0 {name=ln51a lab=vdda}
C {lab_pin.sym} 620 1140 0 1 {name=ln51b lab=vdda}
C {lab_pin.sym} 580 1140 0 0 {name=ln51c lab=enb}
C {lab_pin.sym} 620 1170 0 0 {name=ln51d lab=dtop}
T {2/0.5: 3 kOhm on, 1 mV off vcm_ref; opens the divider} 650 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MVN L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=ln57a lab=vbn}
C {lab_pin.sym} 620 1280 0 1 {name=ln57b lab=vss}
C {lab_pin.sym} 580 1280 0 0 {name=ln57c lab=enb}
C {lab_pin.sym} 620 1310 0 0 {name=ln57d lab=vss}
T {0.42/4: holds the loads off, and lets vbn down over about 2 us so the Miller capacitors put no step on the outputs} 650 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1420 0 0 {name=MVS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1390 0 0 {name=ln63a lab=vcm_sense}
C {lab_pin.sym} 620 1420 0 1 {name=ln63b lab=vss}
C {lab_pin.sym} 580 1420 0 0 {name=ln63c lab=enb}
C {lab_pin.sym} 620 1450 0 0 {name=ln63d lab=vss}
T {takes both outputs to vss through the sense resistors} 650 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MCP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=ln64a lab=outp}
C {lab_pin.sym} 620 1560 0 1 {name=ln64b lab=vss}
C {lab_pin.sym} 580 1560 0 0 {name=ln64c lab=enb}
C {lab_pin.sym} 620 1590 0 0 {name=ln64d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MCN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=ln65a lab=outn}
C {lab_pin.sym} 620 1700 0 1 {name=ln65b lab=vss}
C {lab_pin.sym} 580 1700 0 0 {name=ln65c lab=enb}
C {lab_pin.sym} 620 1730 0 0 {name=ln65d lab=vss}
T {1/0.5: hold outp and outn at vss in power-down, about 2 kOhm against the Miller and junction currents of an en edge} 650 1620 0 0 0.2 0.2 {}
