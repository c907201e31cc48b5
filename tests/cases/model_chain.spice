* Small stand-in for the extracted core and the switch schematic, for the device finder
.subckt fg_core vdda vss inp inn outp outn iref
X0 xamp_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 xamp_tail inp outn xamp_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X2 outp inn xamp_tail xamp_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X3 outn inp xamp_tail xamp_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X4 xamp_tail inn outp xamp_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X5 xamp_tail xamp_tail xamp_tail xamp_tail sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=9.9 ps=67.1 w=25 l=2
X6 vbn xcmfb_vcm_ref xcmfb_s7 xcmfb_s7 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4
X7 outn vbn vss vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=20
X8 vss vbn outp vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=20
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=0 ps=0 w=24 l=20
X10 vbn xcmfb_emir vss vss sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=4
X11 outp xcmfb_a vss sky130_fd_pr__res_high_po_0p35 l=25
X12 xcmfb_a xcmfb_vcm_sense vss sky130_fd_pr__res_high_po_0p35 l=25
X13 xcmfb_vcm_sense outn vss sky130_fd_pr__res_high_po_0p35 l=50
X14 vdda xcmfb_vcm_ref vss sky130_fd_pr__res_high_po_0p35 l=25
X15 xcmfb_vcm_ref vss vss sky130_fd_pr__res_high_po_0p35 l=10
C0 outp vss 1.2f
.ends fg_core

.subckt fg_inswitch vdda vddd vss bridge_p bridge_n test_in inp inn sel_bridge sel_short sel_drive
XMbp bridge_p gate_bridge inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
+ sd=0 mult=1 m=1
XMbn inn gate_bridge bridge_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
+ sd=0 mult=1 m=1
XMsp inp gate_short vtref vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
XRref_p vtref ref_p vss sky130_fd_pr__res_high_po W=1.41 L=46 mult=1 m=1
.ends fg_inswitch
