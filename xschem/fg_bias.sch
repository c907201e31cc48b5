v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror from the 10 uA reference} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=iref}
C {opin.sym} 0 -140 0 0 {name=p3 lab=vbp}

T {reference diode} 140 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=MB L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit 20/1: L=1 keeps the copies within a few % over their Vds spread} 250 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 10 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 220 40 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 180 40 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 220 70 0 0 {name=l4 lab=iref}

T {gate filter} 140 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 240 0 0 {name=RF W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {100 kOhm with CF: 0.9 MHz pole keeps the iref pin's noise off the tails} 250 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 210 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 200 270 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 180 240 0 0 {name=l7 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 360 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF to vdda, so vsg of the tails holds against supply ripple} 250 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 330 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 200 390 0 0 {name=l9 lab=vdda}
