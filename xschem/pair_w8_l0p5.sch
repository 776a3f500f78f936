v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Common-centroid input pair, 8/0.5 um per side as four fingers of 2/0.5 um,
with four dummy fingers tied to the body.} 40 -480 0 0 0.3 0.3 {}
N 200 -230 200 -260 {lab=drain_a}
N 140 -200 180 -200 {lab=gate_a}
N 200 -170 200 -140 {lab=source}
N 200 -200 240 -200 {lab=vss}
N 440 -230 440 -260 {lab=drain_b}
N 380 -200 420 -200 {lab=gate_b}
N 440 -170 440 -140 {lab=source}
N 440 -200 480 -200 {lab=vss}
N 680 -230 680 -260 {lab=vss}
N 620 -200 660 -200 {lab=vss}
N 680 -170 680 -140 {lab=vss}
N 680 -200 720 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -200 0 0 {name=MA
W=2
L=0.5
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MB
W=2
L=0.5
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -200 0 0 {name=MDUMMY
W=2
L=0.5
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 200 -260 0 0 {name=l1 lab=drain_a}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l2 lab=gate_a}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l3 lab=source}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l5 lab=drain_b}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=gate_b}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l7 lab=source}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l12 lab=vss}
C {devices/iopin.sym} 40 -380 0 0 {name=p1 lab=gate_a}
C {devices/iopin.sym} 40 -360 0 0 {name=p2 lab=gate_b}
C {devices/iopin.sym} 40 -340 0 0 {name=p3 lab=drain_a}
C {devices/iopin.sym} 40 -320 0 0 {name=p4 lab=drain_b}
C {devices/iopin.sym} 40 -300 0 0 {name=p5 lab=source}
C {devices/iopin.sym} 40 -280 0 0 {name=p6 lab=vss}
