v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Cross-coupled nfet pair of 1/0.15 um a side, each gate on the other drain,
with a separate source on each side.} 40 -720 0 0 0.3 0.3 {}
N 220 -230 220 -260 {lab=out_a}
N 180 -200 140 -200 {lab=out_b}
N 220 -170 220 -140 {lab=source_a}
N 220 -200 260 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MA
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l0a lab=out_a}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l0b lab=out_b}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l0c lab=source_a}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l0d lab=vss}
N 520 -230 520 -260 {lab=out_b}
N 480 -200 440 -200 {lab=out_a}
N 520 -170 520 -140 {lab=source_b}
N 520 -200 560 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MB
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -260 0 0 {name=l1a lab=out_b}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l1b lab=out_a}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l1c lab=source_b}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l1d lab=vss}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=out_a}
C {devices/iopin.sym} 40 -580 0 0 {name=p2 lab=out_b}
C {devices/iopin.sym} 40 -560 0 0 {name=p3 lab=source_a}
C {devices/iopin.sym} 40 -540 0 0 {name=p4 lab=source_b}
C {devices/iopin.sym} 40 -520 0 0 {name=p5 lab=vss}
