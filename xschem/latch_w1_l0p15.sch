v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Cross-coupled inverter pair, nfet 1/0.15 um and pfet 2/0.15 um a side,
with a separate pfet source on each side for the latch tail.} 40 -720 0 0 0.3 0.3 {}
N 220 -230 220 -260 {lab=out_a}
N 180 -200 140 -200 {lab=out_b}
N 220 -170 220 -140 {lab=vss}
N 220 -200 260 -200 {lab=vss}
N 220 -370 220 -340 {lab=out_a}
N 180 -400 140 -400 {lab=out_b}
N 220 -430 220 -460 {lab=supply_a}
N 220 -400 260 -400 {lab=vdd}
N 520 -230 520 -260 {lab=out_b}
N 480 -200 440 -200 {lab=out_a}
N 520 -170 520 -140 {lab=vss}
N 520 -200 560 -200 {lab=vss}
N 520 -370 520 -340 {lab=out_b}
N 480 -400 440 -400 {lab=out_a}
N 520 -430 520 -460 {lab=supply_b}
N 520 -400 560 -400 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNA
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l0a lab=out_a}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l0b lab=out_b}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l0c lab=vss}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l0d lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPA
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l1a lab=out_a}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l1b lab=out_b}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l1c lab=supply_a}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l1d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MNB
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -260 0 0 {name=l2a lab=out_b}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l2b lab=out_a}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l2c lab=vss}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l2d lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPB
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l3a lab=out_b}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l3b lab=out_a}
C {devices/lab_pin.sym} 520 -460 0 0 {name=l3c lab=supply_b}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l3d lab=vdd}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=out_a}
C {devices/iopin.sym} 40 -580 0 0 {name=p2 lab=out_b}
C {devices/iopin.sym} 40 -560 0 0 {name=p3 lab=supply_a}
C {devices/iopin.sym} 40 -540 0 0 {name=p4 lab=supply_b}
C {devices/iopin.sym} 40 -520 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -500 0 0 {name=p6 lab=vss}
