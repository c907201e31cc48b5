v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=inp}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=servo_en}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=sel_bridge}
T {Enable: bs = en and servo_en powers the bias and the mid reference; act = bs and sel_bridge runs the steer and integrator} 0 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -580 0 0 {name=MKEEP L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -610 0 1 {name=l1 lab=servo_en}
C {lab_pin.sym} -20 -580 0 0 {name=l2 lab=sen_b}
C {lab_pin.sym} 20 -550 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -580 0 1 {name=l4 lab=vss}
T {weak keeper: holds servo_en low while vddd ramps; 0.42/2 loses to the 1 kOhm drive} 60 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MISP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=servo_en}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=sen_b}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vdda}
T {inverter for the keeper} 60 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MISN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l9 lab=sen_b}
C {lab_pin.sym} -20 -380 0 0 {name=l10 lab=servo_en}
C {lab_pin.sym} 20 -350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -380 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MN1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} -20 -280 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 -250 0 1 {name=l15 lab=bsb}
C {lab_pin.sym} 20 -280 0 1 {name=l16 lab=vdda}
T {NAND of en and servo_en} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MN2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} -20 -180 0 0 {name=l18 lab=servo_en}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=bsb}
C {lab_pin.sym} 20 -180 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN1N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l21 lab=bsb}
C {lab_pin.sym} -20 -80 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 -50 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 20 -80 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN2N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l25 lab=n1}
C {lab_pin.sym} -20 20 0 0 {name=l26 lab=servo_en}
C {lab_pin.sym} 20 50 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MB1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -20 120 0 0 {name=l30 lab=bsb}
C {lab_pin.sym} 20 150 0 1 {name=l31 lab=bs}
C {lab_pin.sym} 20 120 0 1 {name=l32 lab=vdda}
T {bs} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=bs}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=bsb}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MN3P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} -20 320 0 0 {name=l38 lab=bs}
C {lab_pin.sym} 20 350 0 1 {name=l39 lab=actb}
C {lab_pin.sym} 20 320 0 1 {name=l40 lab=vdda}
T {NAND of bs and sel_bridge: the servo steers in normal mode only} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MN4P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} -20 420 0 0 {name=l42 lab=sel_bridge}
C {lab_pin.sym} 20 450 0 1 {name=l43 lab=actb}
C {lab_pin.sym} 20 420 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN3N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=actb}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=bs}
C {lab_pin.sym} 20 550 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MN4N L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l49 lab=n2}
C {lab_pin.sym} -20 620 0 0 {name=l50 lab=sel_bridge}
C {lab_pin.sym} 20 650 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MA1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} -20 720 0 0 {name=l54 lab=actb}
C {lab_pin.sym} 20 750 0 1 {name=l55 lab=act}
C {lab_pin.sym} 20 720 0 1 {name=l56 lab=vdda}
T {act} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MA1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l57 lab=act}
C {lab_pin.sym} -20 820 0 0 {name=l58 lab=actb}
C {lab_pin.sym} 20 850 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 820 0 1 {name=l60 lab=vss}
T {Mid reference vm: 4 uA of vbp into RM, about 0.42 V; the integrator is reset to it} 0 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MSWM L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} -20 1040 0 0 {name=l62 lab=bsb}
C {lab_pin.sym} 20 1070 0 1 {name=l63 lab=vm_s}
C {lab_pin.sym} 20 1040 0 1 {name=l64 lab=vdda}
T {switch: no current with servo_en or en low} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MM L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l65 lab=vm_s}
C {lab_pin.sym} -20 1140 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=vm}
C {lab_pin.sym} 20 1140 0 1 {name=l68 lab=vdda}
T {8/1 on vbp: about 4 uA; L=1 as the core's tail it copies} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1240 0 0 {name=RM W=0.35 L=115 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 0 1210 0 1 {name=l70 lab=vm}
C {lab_pin.sym} -20 1240 0 0 {name=l71 lab=vss}
T {115 um, about 115 kOhm: vm near 0.42 V, the middle of the window of vi at 1.62 V} 60 1230 0 0 0.2 0.2 {}
T {Steer: a PMOS pair on vi and vm shares one tail and sources into inp and inn; NMOS sinks draw the same total back} 0 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=MSWT L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l72 lab=vdda}
C {lab_pin.sym} -20 1460 0 0 {name=l73 lab=actb}
C {lab_pin.sym} 20 1490 0 1 {name=l74 lab=t_s}
C {lab_pin.sym} 20 1460 0 1 {name=l75 lab=vdda}
T {40/0.15: under 20 mV at 60 uA} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MT L=4 W=800 nf=40 mult=1 ad=116 as=121.8 pd=811.6 ps=852.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l76 lab=t_s}
C {lab_pin.sym} -20 1560 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 20 1590 0 1 {name=l78 lab=tf}
C {lab_pin.sym} 20 1560 0 1 {name=l79 lab=vdda}
T {800/4 on vbp: about 60 uA, so +-25 uA a side stays inside the tail; L=4 for its flicker} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1660 0 0 {name=RFA W=1 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1690 0 1 {name=l80 lab=tf}
C {lab_pin.sym} 0 1630 0 1 {name=l81 lab=sfa}
C {lab_pin.sym} -20 1660 0 0 {name=l82 lab=vss}
T {arm, about 4 kOhm: linearises the steer and sets about 80 uS} 60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=RFB W=1 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 1 {name=l83 lab=tf}
C {lab_pin.sym} 0 1730 0 1 {name=l84 lab=sfb}
C {lab_pin.sym} -20 1760 0 0 {name=l85 lab=vss}
T {arm, as RFA} 60 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1860 0 0 {name=MFA L=2 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l86 lab=sfa}
C {lab_pin.sym} -20 1860 0 0 {name=l87 lab=vi}
C {lab_pin.sym} 20 1890 0 1 {name=l88 lab=dfa}
C {lab_pin.sym} 20 1860 0 1 {name=l89 lab=vdda}
T {160/2 lvt: low Vsg, so vi swings 0.1 to 0.8 V at 1.62 V; L=2 for flicker} 60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1960 0 0 {name=MFB L=2 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l90 lab=sfb}
C {lab_pin.sym} -20 1960 0 0 {name=l91 lab=vm}
C {lab_pin.sym} 20 1990 0 1 {name=l92 lab=dfb}
C {lab_pin.sym} 20 1960 0 1 {name=l93 lab=vdda}
T {as MFA} 60 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=MGFA L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l94 lab=inp}
C {lab_pin.sym} -20 2060 0 0 {name=l95 lab=act}
C {lab_pin.sym} 20 2090 0 1 {name=l96 lab=dfa}
C {lab_pin.sym} 20 2060 0 1 {name=l97 lab=vss}
T {series switch: with act low nothing of the pair touches inp} 60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MGFB L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l98 lab=inn}
C {lab_pin.sym} -20 2160 0 0 {name=l99 lab=act}
C {lab_pin.sym} 20 2190 0 1 {name=l100 lab=dfb}
C {lab_pin.sym} 20 2160 0 1 {name=l101 lab=vss}
T {as MGFA on inn} 60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2260 0 0 {name=MCFA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l102 lab=dfa}
C {lab_pin.sym} -20 2260 0 0 {name=l103 lab=actb}
C {lab_pin.sym} 20 2290 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 20 2260 0 1 {name=l105 lab=vss}
T {with act low, holds the pair's drain at vss, so supply ripple on the idle pair stays off inp} 60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2360 0 0 {name=MCFB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l106 lab=dfb}
C {lab_pin.sym} -20 2360 0 0 {name=l107 lab=actb}
C {lab_pin.sym} 20 2390 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 20 2360 0 1 {name=l109 lab=vss}
T {as MCFA} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2460 0 0 {name=MSWS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l110 lab=vdda}
C {lab_pin.sym} -20 2460 0 0 {name=l111 lab=actb}
C {lab_pin.sym} 20 2490 0 1 {name=l112 lab=s_s}
C {lab_pin.sym} 20 2460 0 1 {name=l113 lab=vdda}
T {switch of the sink bias} 60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MS L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l114 lab=s_s}
C {lab_pin.sym} -20 2560 0 0 {name=l115 lab=vbp}
C {lab_pin.sym} 20 2590 0 1 {name=l116 lab=nb}
C {lab_pin.sym} 20 2560 0 1 {name=l117 lab=vdda}
T {8/1 on vbp: about 4 uA into the sink diode} 60 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2660 0 0 {name=MNB L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l118 lab=nb}
C {lab_pin.sym} -20 2660 0 0 {name=l119 lab=nb}
C {lab_pin.sym} 20 2690 0 1 {name=l120 lab=snb}
C {lab_pin.sym} 20 2660 0 1 {name=l121 lab=vss}
T {sink diode; L=4, since at L=8 this diode stalled the transient (design notes); RNB sets the ratio} 60 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2760 0 0 {name=RNB W=0.35 L=84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2790 0 1 {name=l122 lab=snb}
C {lab_pin.sym} 0 2730 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -20 2760 0 0 {name=l124 lab=vss}
T {7 x RSP, so the sinks carry 7 x its current} 60 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MNBOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l125 lab=nb}
C {lab_pin.sym} -20 2860 0 0 {name=l126 lab=actb}
C {lab_pin.sym} 20 2890 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l128 lab=vss}
T {holds the sinks off with act low} 60 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2960 0 0 {name=MSP L=8 W=84 nf=12 mult=1 ad=12.18 as=14.21 pd=87.48 ps=102.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l129 lab=inp}
C {lab_pin.sym} -20 2960 0 0 {name=l130 lab=nb}
C {lab_pin.sym} 20 2990 0 1 {name=l131 lab=ssp}
C {lab_pin.sym} 20 2960 0 1 {name=l132 lab=vss}
T {sink, about 28 uA: 84/8 keeps its flicker under 1 nV/rtHz at the input} 60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3060 0 0 {name=RSP W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3090 0 1 {name=l133 lab=ssp}
C {lab_pin.sym} 0 3030 0 1 {name=l134 lab=vss}
C {lab_pin.sym} -20 3060 0 0 {name=l135 lab=vss}
T {about 12 kOhm, 0.3 V: degenerates the sink} 60 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3160 0 0 {name=MSN L=8 W=84 nf=12 mult=1 ad=12.18 as=14.21 pd=87.48 ps=102.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3130 0 1 {name=l136 lab=inn}
C {lab_pin.sym} -20 3160 0 0 {name=l137 lab=nb}
C {lab_pin.sym} 20 3190 0 1 {name=l138 lab=ssn}
C {lab_pin.sym} 20 3160 0 1 {name=l139 lab=vss}
T {as MSP} 60 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3260 0 0 {name=RSN W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3290 0 1 {name=l140 lab=ssn}
C {lab_pin.sym} 0 3230 0 1 {name=l141 lab=vss}
C {lab_pin.sym} -20 3260 0 0 {name=l142 lab=vss}
T {as RSP} 60 3250 0 0 0.2 0.2 {}
T {Integrator, linear path: a degenerated pair on outn and outp, attenuated 100 times into vi; about 1.4 nS} 0 3400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3480 0 0 {name=MSWI L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3450 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} -20 3480 0 0 {name=l144 lab=actb}
C {lab_pin.sym} 20 3510 0 1 {name=l145 lab=i_s}
C {lab_pin.sym} 20 3480 0 1 {name=l146 lab=vdda}
T {switch of the integrator's tails} 60 3470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MIA1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l147 lab=ia_s}
C {lab_pin.sym} 1380 -700 0 0 {name=l148 lab=vbp}
C {lab_pin.sym} 1420 -670 0 1 {name=l149 lab=sia}
C {lab_pin.sym} 1420 -700 0 1 {name=l150 lab=vdda}
T {two 0.42/20 in series: about 17 nA a side, so the path saturates near 0.1 V and keeps its noise small} 1460 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MIA2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l151 lab=i_s}
C {lab_pin.sym} 1380 -600 0 0 {name=l152 lab=vbp}
C {lab_pin.sym} 1420 -570 0 1 {name=l153 lab=ia_s}
C {lab_pin.sym} 1420 -600 0 1 {name=l154 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MIB1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l155 lab=ib_s}
C {lab_pin.sym} 1380 -500 0 0 {name=l156 lab=vbp}
C {lab_pin.sym} 1420 -470 0 1 {name=l157 lab=sib}
C {lab_pin.sym} 1420 -500 0 1 {name=l158 lab=vdda}
T {as MIA1} 1460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MIB2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l159 lab=i_s}
C {lab_pin.sym} 1380 -400 0 0 {name=l160 lab=vbp}
C {lab_pin.sym} 1420 -370 0 1 {name=l161 lab=ib_s}
C {lab_pin.sym} 1420 -400 0 1 {name=l162 lab=vdda}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -300 0 0 {name=RDEG W=0.35 L=850 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -270 0 1 {name=l163 lab=sia}
C {lab_pin.sym} 1400 -330 0 1 {name=l164 lab=sib}
C {lab_pin.sym} 1380 -300 0 0 {name=l165 lab=vss}
T {850 um, about 6 MOhm: the degeneration that sets the small Gm; xhigh_po for its length} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=MIA L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l166 lab=sia}
C {lab_pin.sym} 1380 -200 0 0 {name=l167 lab=outn}
C {lab_pin.sym} 1420 -170 0 1 {name=l168 lab=da}
C {lab_pin.sym} 1420 -200 0 1 {name=l169 lab=vdda}
T {senses outn at its gate} 1460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MIB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l170 lab=sib}
C {lab_pin.sym} 1380 -100 0 0 {name=l171 lab=outp}
C {lab_pin.sym} 1420 -70 0 1 {name=l172 lab=db}
C {lab_pin.sym} 1420 -100 0 1 {name=l173 lab=vdda}
T {senses outp at its gate} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MDA L=4 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l174 lab=da}
C {lab_pin.sym} 1380 0 0 0 {name=l175 lab=da}
C {lab_pin.sym} 1420 30 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l177 lab=vss}
T {10 units: first /10} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MDB L=4 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l178 lab=db}
C {lab_pin.sym} 1380 100 0 0 {name=l179 lab=db}
C {lab_pin.sym} 1420 130 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MOA L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l182 lab=pa}
C {lab_pin.sym} 1380 200 0 0 {name=l183 lab=da}
C {lab_pin.sym} 1420 230 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l185 lab=vss}
T {1 unit} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MOB L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l186 lab=pb2}
C {lab_pin.sym} 1380 300 0 0 {name=l187 lab=db}
C {lab_pin.sym} 1420 330 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l189 lab=vss}
T {1 unit} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPA L=4 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l190 lab=vdda}
C {lab_pin.sym} 1380 400 0 0 {name=l191 lab=pa}
C {lab_pin.sym} 1420 430 0 1 {name=l192 lab=pa}
C {lab_pin.sym} 1420 400 0 1 {name=l193 lab=vdda}
T {10 units: second /10} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPB L=4 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l194 lab=vdda}
C {lab_pin.sym} 1380 500 0 0 {name=l195 lab=pb2}
C {lab_pin.sym} 1420 530 0 1 {name=l196 lab=pb2}
C {lab_pin.sym} 1420 500 0 1 {name=l197 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MQA L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l198 lab=vdda}
C {lab_pin.sym} 1380 600 0 0 {name=l199 lab=pa}
C {lab_pin.sym} 1420 630 0 1 {name=l200 lab=vi}
C {lab_pin.sym} 1420 600 0 1 {name=l201 lab=vdda}
T {sources the outn side into vi} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MQB L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l202 lab=vdda}
C {lab_pin.sym} 1380 700 0 0 {name=l203 lab=pb2}
C {lab_pin.sym} 1420 730 0 1 {name=l204 lab=nq}
C {lab_pin.sym} 1420 700 0 1 {name=l205 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MNQ L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l206 lab=nq}
C {lab_pin.sym} 1380 800 0 0 {name=l207 lab=nq}
C {lab_pin.sym} 1420 830 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l209 lab=vss}
T {1:1 turn-round} 1460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MRQ L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l210 lab=vi}
C {lab_pin.sym} 1380 900 0 0 {name=l211 lab=nq}
C {lab_pin.sym} 1420 930 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l213 lab=vss}
T {sinks the outp side from vi} 1460 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MPAOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l214 lab=vdda}
C {lab_pin.sym} 1380 1000 0 0 {name=l215 lab=act}
C {lab_pin.sym} 1420 1030 0 1 {name=l216 lab=pa}
C {lab_pin.sym} 1420 1000 0 1 {name=l217 lab=vdda}
T {holds the mirrors off with act low} 1460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MPBOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l218 lab=vdda}
C {lab_pin.sym} 1380 1100 0 0 {name=l219 lab=act}
C {lab_pin.sym} 1420 1130 0 1 {name=l220 lab=pb2}
C {lab_pin.sym} 1420 1100 0 1 {name=l221 lab=vdda}
T {Integrator, boost path: beyond about 0.1 V of outp - outn it slews vi at up to 20 V/ms; off near balance} 1400 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1320 0 0 {name=MKA1 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1290 0 1 {name=l222 lab=i_s}
C {lab_pin.sym} 1380 1320 0 0 {name=l223 lab=vbp}
C {lab_pin.sym} 1420 1350 0 1 {name=l224 lab=ska}
C {lab_pin.sym} 1420 1320 0 1 {name=l225 lab=vdda}
T {4/4 on vbp: about 0.4 uA a side} 1460 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1420 0 0 {name=MKB1 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1390 0 1 {name=l226 lab=i_s}
C {lab_pin.sym} 1380 1420 0 0 {name=l227 lab=vbp}
C {lab_pin.sym} 1420 1450 0 1 {name=l228 lab=skb}
C {lab_pin.sym} 1420 1420 0 1 {name=l229 lab=vdda}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1520 0 0 {name=RB W=0.35 L=200 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1550 0 1 {name=l230 lab=ska}
C {lab_pin.sym} 1400 1490 0 1 {name=l231 lab=skb}
C {lab_pin.sym} 1380 1520 0 0 {name=l232 lab=vss}
T {about 1.5 MOhm between the sources} 1460 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1620 0 0 {name=MKA L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1590 0 1 {name=l233 lab=ska}
C {lab_pin.sym} 1380 1620 0 0 {name=l234 lab=outn}
C {lab_pin.sym} 1420 1650 0 1 {name=l235 lab=ka}
C {lab_pin.sym} 1420 1620 0 1 {name=l236 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1720 0 0 {name=MKB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1690 0 1 {name=l237 lab=skb}
C {lab_pin.sym} 1380 1720 0 0 {name=l238 lab=outp}
C {lab_pin.sym} 1420 1750 0 1 {name=l239 lab=kb}
C {lab_pin.sym} 1420 1720 0 1 {name=l240 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1820 0 0 {name=MTHD L=4 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 1 {name=l241 lab=i_s}
C {lab_pin.sym} 1380 1820 0 0 {name=l242 lab=vbp}
C {lab_pin.sym} 1420 1850 0 1 {name=l243 lab=thg}
C {lab_pin.sym} 1420 1820 0 1 {name=l244 lab=vdda}
T {5/4: the threshold, 25 % above the quiescent side current} 1460 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=MTHG L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 1 {name=l245 lab=thg}
C {lab_pin.sym} 1380 1920 0 0 {name=l246 lab=thg}
C {lab_pin.sym} 1420 1950 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1420 1920 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2020 0 0 {name=MTHA L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1990 0 1 {name=l249 lab=ka}
C {lab_pin.sym} 1380 2020 0 0 {name=l250 lab=thg}
C {lab_pin.sym} 1420 2050 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1420 2020 0 1 {name=l252 lab=vss}
T {threshold sink: a side conducts into its diode only above it} 1460 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2120 0 0 {name=MTHB L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2090 0 1 {name=l253 lab=kb}
C {lab_pin.sym} 1380 2120 0 0 {name=l254 lab=thg}
C {lab_pin.sym} 1420 2150 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1420 2120 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2220 0 0 {name=MXA L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2190 0 1 {name=l257 lab=ka}
C {lab_pin.sym} 1380 2220 0 0 {name=l258 lab=ka}
C {lab_pin.sym} 1420 2250 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1420 2220 0 1 {name=l260 lab=vss}
T {rectifier diode} 1460 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2320 0 0 {name=MXB L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2290 0 1 {name=l261 lab=kb}
C {lab_pin.sym} 1380 2320 0 0 {name=l262 lab=kb}
C {lab_pin.sym} 1420 2350 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1420 2320 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2420 0 0 {name=MYA L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2390 0 1 {name=l265 lab=ya}
C {lab_pin.sym} 1380 2420 0 0 {name=l266 lab=ka}
C {lab_pin.sym} 1420 2450 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1420 2420 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2520 0 0 {name=MYP L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2490 0 1 {name=l269 lab=vdda}
C {lab_pin.sym} 1380 2520 0 0 {name=l270 lab=ya}
C {lab_pin.sym} 1420 2550 0 1 {name=l271 lab=ya}
C {lab_pin.sym} 1420 2520 0 1 {name=l272 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2620 0 0 {name=MZA L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2590 0 1 {name=l273 lab=vdda}
C {lab_pin.sym} 1380 2620 0 0 {name=l274 lab=ya}
C {lab_pin.sym} 1420 2650 0 1 {name=l275 lab=vi}
C {lab_pin.sym} 1420 2620 0 1 {name=l276 lab=vdda}
T {sources the excess of the outn side into vi} 1460 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2720 0 0 {name=MZB L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2690 0 1 {name=l277 lab=vi}
C {lab_pin.sym} 1380 2720 0 0 {name=l278 lab=kb}
C {lab_pin.sym} 1420 2750 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1420 2720 0 1 {name=l280 lab=vss}
T {sinks the excess of the outp side from vi} 1460 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2820 0 0 {name=MYAOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2790 0 1 {name=l281 lab=vdda}
C {lab_pin.sym} 1380 2820 0 0 {name=l282 lab=act}
C {lab_pin.sym} 1420 2850 0 1 {name=l283 lab=ya}
C {lab_pin.sym} 1420 2820 0 1 {name=l284 lab=vdda}
T {Integrating capacitor from vi to vm, 14.8 pF, so vm's noise moves both gates of the pair alike} 1400 2960 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3040 0 0 {name=CI1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3010 0 0 {name=l285 lab=vi}
C {lab_pin.sym} 1400 3070 0 0 {name=l286 lab=vm}
T {1.85 pF} 1460 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3140 0 0 {name=CI2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3110 0 0 {name=l287 lab=vi}
C {lab_pin.sym} 1400 3170 0 0 {name=l288 lab=vm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3240 0 0 {name=CI3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3210 0 0 {name=l289 lab=vi}
C {lab_pin.sym} 1400 3270 0 0 {name=l290 lab=vm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3340 0 0 {name=CI4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3310 0 0 {name=l291 lab=vi}
C {lab_pin.sym} 1400 3370 0 0 {name=l292 lab=vm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3440 0 0 {name=CI5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3410 0 0 {name=l293 lab=vi}
C {lab_pin.sym} 1400 3470 0 0 {name=l294 lab=vm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -700 0 0 {name=CI6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -730 0 0 {name=l295 lab=vi}
C {lab_pin.sym} 2800 -670 0 0 {name=l296 lab=vm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -600 0 0 {name=CI7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -630 0 0 {name=l297 lab=vi}
C {lab_pin.sym} 2800 -570 0 0 {name=l298 lab=vm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -500 0 0 {name=CI8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -530 0 0 {name=l299 lab=vi}
C {lab_pin.sym} 2800 -470 0 0 {name=l300 lab=vm}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=MRS L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 1 {name=l301 lab=vi}
C {lab_pin.sym} 2780 -400 0 0 {name=l302 lab=actb}
C {lab_pin.sym} 2820 -370 0 1 {name=l303 lab=vm}
C {lab_pin.sym} 2820 -400 0 1 {name=l304 lab=vss}
T {reset to mid with act low; L=4 keeps its leakage at ff_hot to pA} 2860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MOSA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l305 lab=sia}
C {lab_pin.sym} 2780 -300 0 0 {name=l306 lab=actb}
C {lab_pin.sym} 2820 -270 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 2820 -300 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MOSB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l309 lab=sib}
C {lab_pin.sym} 2780 -200 0 0 {name=l310 lab=actb}
C {lab_pin.sym} 2820 -170 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2820 -200 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MOKA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l313 lab=ska}
C {lab_pin.sym} 2780 -100 0 0 {name=l314 lab=actb}
C {lab_pin.sym} 2820 -70 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 2820 -100 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MOKB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l317 lab=skb}
C {lab_pin.sym} 2780 0 0 0 {name=l318 lab=actb}
C {lab_pin.sym} 2820 30 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l320 lab=vss}
T {hold the integrator's sources at vss with act low, so RDEG and RB never float} 2860 -310 0 0 0.2 0.2 {}
