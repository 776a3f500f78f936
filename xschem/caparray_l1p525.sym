v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -420 120 420 {}
T {@symname} 0 -450 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 430 0 0 0.3 0.3 {hcenter=true}
L 7 -140 -380 -120 -380 {}
B 5 -142.5 -382.5 -137.5 -377.5 {name=top dir=inout}
T {top} -115 -386 0 0 0.2 0.2 {}
L 7 -140 -340 -120 -340 {}
B 5 -142.5 -342.5 -137.5 -337.5 {name=plate0 dir=inout}
T {plate0} -115 -346 0 0 0.2 0.2 {}
L 7 -140 -300 -120 -300 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=plate1 dir=inout}
T {plate1} -115 -306 0 0 0.2 0.2 {}
L 7 -140 -260 -120 -260 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=plate2 dir=inout}
T {plate2} -115 -266 0 0 0.2 0.2 {}
L 7 -140 -220 -120 -220 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=plate3 dir=inout}
T {plate3} -115 -226 0 0 0.2 0.2 {}
L 7 -140 -180 -120 -180 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=plate4 dir=inout}
T {plate4} -115 -186 0 0 0.2 0.2 {}
L 7 -140 -140 -120 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=plate5 dir=inout}
T {plate5} -115 -146 0 0 0.2 0.2 {}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=reset0 dir=inout}
T {reset0} -115 -106 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=gate1 dir=inout}
T {gate1} -115 -66 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=reset1 dir=inout}
T {reset1} -115 -26 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=gate2 dir=inout}
T {gate2} -115 14 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=reset2 dir=inout}
T {reset2} -115 54 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=gate3 dir=inout}
T {gate3} -115 94 0 0 0.2 0.2 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=reset3 dir=inout}
T {reset3} -115 134 0 0 0.2 0.2 {}
L 7 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=gate4 dir=inout}
T {gate4} -115 174 0 0 0.2 0.2 {}
L 7 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=reset4 dir=inout}
T {reset4} -115 214 0 0 0.2 0.2 {}
L 7 -140 260 -120 260 {}
B 5 -142.5 257.5 -137.5 262.5 {name=gate5 dir=inout}
T {gate5} -115 254 0 0 0.2 0.2 {}
L 7 -140 300 -120 300 {}
B 5 -142.5 297.5 -137.5 302.5 {name=reset5 dir=inout}
T {reset5} -115 294 0 0 0.2 0.2 {}
L 7 -140 340 -120 340 {}
B 5 -142.5 337.5 -137.5 342.5 {name=dummy dir=inout}
T {dummy} -115 334 0 0 0.2 0.2 {}
L 7 -140 380 -120 380 {}
B 5 -142.5 377.5 -137.5 382.5 {name=vss dir=inout}
T {vss} -115 374 0 0 0.2 0.2 {}
