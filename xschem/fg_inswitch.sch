v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=bridge_p}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=bridge_n}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=test_in}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=inp}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=inn}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=sel_bridge}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=sel_short}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=sel_drive}
T {Switches} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mbp L=0.15 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=bridge_p}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=gate_bridge}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {W=60 in 6 fingers: Ron under 60 Ohm at 0.6 V at ss_cold and ss_hot} 150 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=Mbn L=0.15 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l5 lab=bridge_n}
C {lab_pin.sym} -20 -440 0 0 {name=l6 lab=gate_bridge}
C {lab_pin.sym} 20 -410 0 1 {name=l7 lab=inn}
C {lab_pin.sym} 20 -440 0 1 {name=l8 lab=vss}
T {W=60 in 6 fingers: Ron under 60 Ohm at 0.6 V at ss_cold and ss_hot} 150 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=Msp L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l9 lab=inp}
C {lab_pin.sym} -20 -280 0 0 {name=l10 lab=gate_short}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=vtref}
C {lab_pin.sym} 20 -280 0 1 {name=l12 lab=vss}
T {W=8: Ron a few hundred Ohm, small load on inp} 150 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=Msn L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l13 lab=inn}
C {lab_pin.sym} -20 -120 0 0 {name=l14 lab=gate_short}
C {lab_pin.sym} 20 -90 0 1 {name=l15 lab=vtref}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=vss}
T {W=8: Ron a few hundred Ohm, small load on inn} 150 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=Mdp L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l17 lab=test_in}
C {lab_pin.sym} -20 40 0 0 {name=l18 lab=gate_drive}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 20 40 0 1 {name=l20 lab=vss}
T {W=8: Ron a few hundred Ohm, small load on inp} 150 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mtn L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=vtref}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=gate_drive}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {W=8: Ron small against the divider's 8 kOhm} 150 180 0 0 0.2 0.2 {}
T {vtref from the bridge common mode} 1000 -700 0 0 0.2 0.2 {}
T {The midpoint of bridge_p and bridge_n, so short and drive modes bias the pair at the bridge's own common mode over supply.} 1000 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -520 0 0 {name=Rref_p W=1.41 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -550 0 1 {name=lref25 lab=ref_p}
C {lab_pin.sym} 1000 -490 0 1 {name=lref26 lab=vtref}
C {lab_pin.sym} 980 -520 0 0 {name=lref27 lab=vss}
T {1.41/46 um, about 11 kOhm: vtref source resistance near 6 kOhm with the bridge's 1 kOhm} 1150 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=Rref_n W=1.41 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -430 0 1 {name=lref28 lab=vtref}
C {lab_pin.sym} 1000 -370 0 1 {name=lref29 lab=ref_n}
C {lab_pin.sym} 980 -400 0 0 {name=lref30 lab=vss}
T {equal to Rref_p, so vtref sits at the midpoint} 1150 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=Mref_p_short L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=lref31 lab=bridge_p}
C {lab_pin.sym} 980 -240 0 0 {name=lref32 lab=gate_short}
C {lab_pin.sym} 1020 -210 0 1 {name=lref33 lab=ref_p}
C {lab_pin.sym} 1020 -240 0 1 {name=lref34 lab=vss}
T {W=4: a few hundred Ohm, small against Rref} 1150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=Mref_p_drive L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=lref35 lab=bridge_p}
C {lab_pin.sym} 980 -120 0 0 {name=lref36 lab=gate_drive}
C {lab_pin.sym} 1020 -90 0 1 {name=lref37 lab=ref_p}
C {lab_pin.sym} 1020 -120 0 1 {name=lref38 lab=vss}
T {W=4: a few hundred Ohm, small against Rref} 1150 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mref_n_short L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lref39 lab=bridge_n}
C {lab_pin.sym} 980 0 0 0 {name=lref40 lab=gate_short}
C {lab_pin.sym} 1020 30 0 1 {name=lref41 lab=ref_n}
C {lab_pin.sym} 1020 0 0 1 {name=lref42 lab=vss}
T {W=4: a few hundred Ohm, small against Rref} 1150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=Mref_n_drive L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=lref43 lab=bridge_n}
C {lab_pin.sym} 980 120 0 0 {name=lref44 lab=gate_drive}
C {lab_pin.sym} 1020 150 0 1 {name=lref45 lab=ref_n}
C {lab_pin.sym} 1020 120 0 1 {name=lref46 lab=vss}
T {W=4: a few hundred Ohm, small against Rref} 1150 100 0 0 0.2 0.2 {}
T {No decoupling capacitor: inp and inn put 35 to 70 pF of gate on vtref in every mode that uses it.} 1000 200 0 0 0.2 0.2 {}
T {Select buffers and gate drivers} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mbuffer_bridge_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l48 lab=vddd}
C {lab_pin.sym} -20 500 0 0 {name=l49 lab=sel_bridge}
C {lab_pin.sym} 20 530 0 1 {name=l50 lab=bridge_off}
C {lab_pin.sym} 20 500 0 1 {name=l51 lab=vddd}
T {small: light load on the select pin} 150 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mbuffer_bridge_n L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l52 lab=bridge_off}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=sel_bridge}
C {lab_pin.sym} 20 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l55 lab=vss}
T {W/L=0.42/2: weak, keeps bridge_off high while sel_bridge floats, so its pull-down holds; slows the make} 150 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=Mpullup_bridge L=6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l56 lab=vddd}
C {lab_pin.sym} 680 500 0 0 {name=l57 lab=bridge_off}
C {lab_pin.sym} 720 530 0 1 {name=l58 lab=gate_bridge}
C {lab_pin.sym} 720 500 0 1 {name=l59 lab=vddd}
T {W/L=0.42/6: weak, turns Mbp and Mbn on slowly for break-before-make} 850 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=Mpulldown_bridge L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l60 lab=gate_bridge}
C {lab_pin.sym} 680 600 0 0 {name=l61 lab=bridge_off}
C {lab_pin.sym} 720 630 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l63 lab=vss}
T {W=2: strong, turns Mbp and Mbn off fast} 850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=Mbuffer_short_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l64 lab=vddd}
C {lab_pin.sym} -20 760 0 0 {name=l65 lab=sel_short}
C {lab_pin.sym} 20 790 0 1 {name=l66 lab=short_off}
C {lab_pin.sym} 20 760 0 1 {name=l67 lab=vddd}
T {small: light load on the select pin} 150 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=Mbuffer_short_n L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l68 lab=short_off}
C {lab_pin.sym} -20 860 0 0 {name=l69 lab=sel_short}
C {lab_pin.sym} 20 890 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l71 lab=vss}
T {W/L=0.42/2: weak, keeps short_off high while sel_short floats, so its pull-down holds; slows the make} 150 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 0 {name=Mpullup_short L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l72 lab=vddd}
C {lab_pin.sym} 680 760 0 0 {name=l73 lab=short_off}
C {lab_pin.sym} 720 790 0 1 {name=l74 lab=gate_short}
C {lab_pin.sym} 720 760 0 1 {name=l75 lab=vddd}
T {W/L=0.42/12: weak, turns two switches and a footer on slowly for break-before-make} 850 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 860 0 0 {name=Mpulldown_short L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l76 lab=gate_short}
C {lab_pin.sym} 680 860 0 0 {name=l77 lab=short_off}
C {lab_pin.sym} 720 890 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 720 860 0 1 {name=l79 lab=vss}
T {W=1: strong, turns two switches and a footer off fast} 850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=Mbuffer_drive_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l80 lab=vddd}
C {lab_pin.sym} -20 1020 0 0 {name=l81 lab=sel_drive}
C {lab_pin.sym} 20 1050 0 1 {name=l82 lab=drive_off}
C {lab_pin.sym} 20 1020 0 1 {name=l83 lab=vddd}
T {small: light load on the select pin} 150 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=Mbuffer_drive_n L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l84 lab=drive_off}
C {lab_pin.sym} -20 1120 0 0 {name=l85 lab=sel_drive}
C {lab_pin.sym} 20 1150 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l87 lab=vss}
T {W/L=0.42/2: weak, keeps drive_off high while sel_drive floats, so its pull-down holds; slows the make} 150 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1020 0 0 {name=Mpullup_drive L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 990 0 1 {name=l88 lab=vddd}
C {lab_pin.sym} 680 1020 0 0 {name=l89 lab=drive_off}
C {lab_pin.sym} 720 1050 0 1 {name=l90 lab=gate_drive}
C {lab_pin.sym} 720 1020 0 1 {name=l91 lab=vddd}
T {W/L=0.42/12: weak, turns two switches and a footer on slowly for break-before-make} 850 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=Mpulldown_drive L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l92 lab=gate_drive}
C {lab_pin.sym} 680 1120 0 0 {name=l93 lab=drive_off}
C {lab_pin.sym} 720 1150 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 720 1120 0 1 {name=l95 lab=vss}
T {W=1: strong, turns two switches and a footer off fast} 850 1100 0 0 0.2 0.2 {}
T {Select pull-downs} 1400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=Mselect_pulldown_bridge L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l96 lab=sel_bridge}
C {lab_pin.sym} 1380 600 0 0 {name=l97 lab=bridge_off}
C {lab_pin.sym} 1420 630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l99 lab=vss}
T {W/L=0.42/2: holds sel_bridge low while vddd ramps, yet the controller still drives sel_bridge to 0.9 vddd against it; off while sel_bridge is high} 1550 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 860 0 0 {name=Mselect_pulldown_short L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 830 0 1 {name=l100 lab=sel_short}
C {lab_pin.sym} 1380 860 0 0 {name=l101 lab=short_off}
C {lab_pin.sym} 1420 890 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1420 860 0 1 {name=l103 lab=vss}
T {W/L=0.42/2: holds sel_short low while vddd ramps, yet the controller still drives sel_short to 0.9 vddd against it; off while sel_short is high} 1550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=Mselect_pulldown_drive L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l104 lab=sel_drive}
C {lab_pin.sym} 1380 1120 0 0 {name=l105 lab=drive_off}
C {lab_pin.sym} 1420 1150 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1420 1120 0 1 {name=l107 lab=vss}
T {W/L=0.42/2: holds sel_drive low while vddd ramps, yet the controller still drives sel_drive to 0.9 vddd against it; off while sel_drive is high} 1550 1100 0 0 0.2 0.2 {}
