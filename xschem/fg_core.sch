v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier core: input pair, common-mode loop and bias} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -180 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -150 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -120 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -90 0 0 {name=p6 lab=outn}
C {iopin.sym} 0 -60 0 0 {name=p7 lab=iref}
C {ipin.sym} 0 -30 0 0 {name=p8 lab=en}
C {opin.sym} 0 0 0 0 {name=p9 lab=vbp}

C {fg_bias.sym} 200 0 0 0 {name=xbias}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 120 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 120 60 0 0 {name=l30 lab=en}
C {lab_pin.sym} 280 60 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 280 80 0 1 {name=l32 lab=enb}
C {lab_pin.sym} 280 100 0 1 {name=l33 lab=bypass}

C {fg_amp.sym} 600 0 0 0 {name=xamp}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=vdda}
C {lab_pin.sym} 520 20 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 520 40 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 60 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 680 80 0 1 {name=l8 lab=outp}
C {lab_pin.sym} 680 100 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 520 120 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 520 140 0 0 {name=l11 lab=vbn}

C {fg_cmfb.sym} 1000 0 0 0 {name=xcmfb}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdda}
C {lab_pin.sym} 920 20 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 920 40 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 920 60 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 920 80 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1080 100 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 920 100 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 920 120 0 0 {name=l35 lab=bypass}

T {wire loads between the blocks} 0 260 0 0 0.3 0.3 {}
C {capa.sym} 100 340 0 0 {name=CW1 value=100f m=1 lvs_ignore=open}
C {lab_pin.sym} 100 310 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 100 370 0 0 {name=l19 lab=vss}
C {capa.sym} 200 340 0 0 {name=CW2 value=60f m=1 lvs_ignore=open}
C {lab_pin.sym} 200 310 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 200 370 0 0 {name=l21 lab=vss}
C {capa.sym} 300 340 0 0 {name=CW3 value=50f m=1 lvs_ignore=open}
C {lab_pin.sym} 300 310 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 300 370 0 0 {name=l23 lab=vss}
C {capa.sym} 400 340 0 0 {name=CW4 value=50f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 310 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 400 370 0 0 {name=l25 lab=vss}
