v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -80 120 80 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 90 0 0 0.3 0.3 {hcenter=true}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=in dir=in}
T {in} -115 -46 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
T {vdd} -115 -6 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vss dir=inout}
T {vss} -115 34 0 0 0.2 0.2 {}
L 7 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=out dir=out}
T {out} 115 -46 0 1 0.2 0.2 {}
