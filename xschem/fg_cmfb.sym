v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 160 -60 160 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
L 4 -80 0 -60 0 {}
T {vdda} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=outp dir=in}
L 4 -80 40 -60 40 {}
T {outp} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=outn dir=in}
L 4 -80 60 -60 60 {}
T {outn} -55 56 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vbp dir=in}
L 4 -80 80 -60 80 {}
T {vbp} -55 76 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=vbn dir=out}
L 4 60 100 80 100 {}
T {vbn} 55 96 0 1 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=enb dir=in}
L 4 -80 100 -60 100 {}
T {enb} -55 96 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=bypass dir=in}
L 4 -80 120 -60 120 {}
T {bypass} -55 116 0 0 0.2 0.2 {}
T {@symname} 0 165 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.25 0.25 {hcenter=true}
