v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -100 120 100 {}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 110 0 0 0.3 0.3 {hcenter=true}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=xp dir=in}
T {xp} -115 -66 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=xn dir=in}
T {xn} -115 -26 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vdd dir=inout}
T {vdd} -115 14 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=vss dir=inout}
T {vss} -115 54 0 0 0.2 0.2 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out}
T {outp} 115 -66 0 1 0.2 0.2 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
T {outn} 115 -26 0 1 0.2 0.2 {}
