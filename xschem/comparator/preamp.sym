v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -140 120 140 {}
T {@symname} 0 -170 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 150 0 0 0.3 0.3 {hcenter=true}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inp dir=in}
T {inp} -115 -106 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in}
T {inn} -115 -66 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=clock_bar dir=in}
T {clock_bar} -115 -26 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=clock_buffered dir=in}
T {clock_buffered} -115 14 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=vdd dir=inout}
T {vdd} -115 54 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=vss dir=inout}
T {vss} -115 94 0 0 0.2 0.2 {}
L 7 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=drain_p dir=out}
T {drain_p} 115 -106 0 1 0.2 0.2 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=drain_n dir=out}
T {drain_n} 115 -66 0 1 0.2 0.2 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=dp dir=out}
T {dp} 115 -26 0 1 0.2 0.2 {}
L 7 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=dn dir=out}
T {dn} 115 14 0 1 0.2 0.2 {}
