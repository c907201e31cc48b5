v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
L 4 -80 0 -60 0 {}
T {vdda} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=iref dir=inout}
L 4 -80 20 -60 20 {}
T {iref} -55 16 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vbp dir=out}
L 4 60 40 80 40 {}
T {vbp} 55 36 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.25 0.25 {hcenter=true}
