v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -260 120 260 {}
T {@symname} 0 -290 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 270 0 0 0.3 0.3 {hcenter=true}
L 7 -140 -220 -120 -220 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=gate1 dir=in}
T {gate1} -115 -226 0 0 0.2 0.2 {}
L 7 -140 -180 -120 -180 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=gate2 dir=in}
T {gate2} -115 -186 0 0 0.2 0.2 {}
L 7 -140 -140 -120 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=gate3 dir=in}
T {gate3} -115 -146 0 0 0.2 0.2 {}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=gate4 dir=in}
T {gate4} -115 -106 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=gate5 dir=in}
T {gate5} -115 -66 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=reset0 dir=in}
T {reset0} -115 -26 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=reset1 dir=in}
T {reset1} -115 14 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=reset2 dir=in}
T {reset2} -115 54 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=reset3 dir=in}
T {reset3} -115 94 0 0 0.2 0.2 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=reset4 dir=in}
T {reset4} -115 134 0 0 0.2 0.2 {}
L 7 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=reset5 dir=in}
T {reset5} -115 174 0 0 0.2 0.2 {}
L 7 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=vss dir=inout}
T {vss} -115 214 0 0 0.2 0.2 {}
L 7 140 -220 120 -220 {}
B 5 137.5 -222.5 142.5 -217.5 {name=top dir=out}
T {top} 115 -226 0 1 0.2 0.2 {}
