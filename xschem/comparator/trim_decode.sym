v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -340 120 340 {}
T {@symname} 0 -370 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 350 0 0 0.3 0.3 {hcenter=true}
L 7 -140 -300 -120 -300 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=trim[5:0] dir=in}
T {trim[5:0]} -115 -306 0 0 0.2 0.2 {}
L 7 -140 -260 -120 -260 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=trim_sign dir=in}
T {trim_sign} -115 -266 0 0 0.2 0.2 {}
L 7 -140 -220 -120 -220 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=pulse_bar dir=in}
T {pulse_bar} -115 -226 0 0 0.2 0.2 {}
L 7 -140 -180 -120 -180 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=vdd dir=inout}
T {vdd} -115 -186 0 0 0.2 0.2 {}
L 7 -140 -140 -120 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=vss dir=inout}
T {vss} -115 -146 0 0 0.2 0.2 {}
L 7 140 -300 120 -300 {}
B 5 137.5 -302.5 142.5 -297.5 {name=select_p1 dir=out}
T {select_p1} 115 -306 0 1 0.2 0.2 {}
L 7 140 -260 120 -260 {}
B 5 137.5 -262.5 142.5 -257.5 {name=select_p2 dir=out}
T {select_p2} 115 -266 0 1 0.2 0.2 {}
L 7 140 -220 120 -220 {}
B 5 137.5 -222.5 142.5 -217.5 {name=select_p3 dir=out}
T {select_p3} 115 -226 0 1 0.2 0.2 {}
L 7 140 -180 120 -180 {}
B 5 137.5 -182.5 142.5 -177.5 {name=select_p4 dir=out}
T {select_p4} 115 -186 0 1 0.2 0.2 {}
L 7 140 -140 120 -140 {}
B 5 137.5 -142.5 142.5 -137.5 {name=select_p5 dir=out}
T {select_p5} 115 -146 0 1 0.2 0.2 {}
L 7 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=select_n1 dir=out}
T {select_n1} 115 -106 0 1 0.2 0.2 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=select_n2 dir=out}
T {select_n2} 115 -66 0 1 0.2 0.2 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=select_n3 dir=out}
T {select_n3} 115 -26 0 1 0.2 0.2 {}
L 7 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=select_n4 dir=out}
T {select_n4} 115 14 0 1 0.2 0.2 {}
L 7 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=select_n5 dir=out}
T {select_n5} 115 54 0 1 0.2 0.2 {}
L 7 140 100 120 100 {}
B 5 137.5 97.5 142.5 102.5 {name=reset_p0 dir=out}
T {reset_p0} 115 94 0 1 0.2 0.2 {}
L 7 140 140 120 140 {}
B 5 137.5 137.5 142.5 142.5 {name=reset_p1 dir=out}
T {reset_p1} 115 134 0 1 0.2 0.2 {}
L 7 140 180 120 180 {}
B 5 137.5 177.5 142.5 182.5 {name=reset_p2 dir=out}
T {reset_p2} 115 174 0 1 0.2 0.2 {}
L 7 140 220 120 220 {}
B 5 137.5 217.5 142.5 222.5 {name=reset_n0 dir=out}
T {reset_n0} 115 214 0 1 0.2 0.2 {}
L 7 140 260 120 260 {}
B 5 137.5 257.5 142.5 262.5 {name=reset_n1 dir=out}
T {reset_n1} 115 254 0 1 0.2 0.2 {}
L 7 140 300 120 300 {}
B 5 137.5 297.5 142.5 302.5 {name=reset_n2 dir=out}
T {reset_n2} 115 294 0 1 0.2 0.2 {}
