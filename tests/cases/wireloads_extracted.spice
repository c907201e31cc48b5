* extracted-style netlist for the wire-load tests: values worked by hand below
.subckt fg_core vdda vss inp inn outp outn iref en
X0 outp vbn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 vbn vss 40.0f
C1 outp vbn 2fF
C2 vbp vss 1.5e-14
C3 outp vss 0.03p
C4 outn
+ vss 31.5f
C5 tail vss 100f
C6 vbn outn 2.1f
C7 vbn outp 0.5f
.ends
.subckt other vbn vss
C0 vbn vss 1p
.ends
