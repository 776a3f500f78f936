v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -160 120 160 {}
T {@symname} 0 -190 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 170 0 0 0.3 0.3 {hcenter=true}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vdd dir=inout}
T {vdd} -115 -126 0 0 0.2 0.2 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vss dir=inout}
T {vss} -115 -86 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=clk dir=in}
T {clk} -115 -46 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=inp dir=in}
T {inp} -115 -6 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=inn dir=in}
T {inn} -115 34 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=trim[5:0] dir=in}
T {trim[5:0]} -115 74 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=trim_sign dir=in}
T {trim_sign} -115 114 0 0 0.2 0.2 {}
L 7 140 -120 120 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=outp dir=out}
T {outp} 115 -126 0 1 0.2 0.2 {}
L 7 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=outn dir=out}
T {outn} 115 -86 0 1 0.2 0.2 {}
