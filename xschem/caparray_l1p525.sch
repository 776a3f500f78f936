v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Binary-weighted finger capacitor array with 1.525 um fingers over its six bit switches.
Bit k has 2^k fingers of 0.42/0.15 um, the last eighth of them, and at least one, on its own reset gate.
LVS does not see the metal fingers, so top and dummy reach no device here.
The capacitor ratio and bank DNL checks on the extracted netlist stand in for them.} 40 -720 0 0 0.3 0.3 {}
N 220 -330 220 -360 {lab=plate0}
N 160 -300 200 -300 {lab=reset0}
N 220 -270 220 -240 {lab=vss}
N 220 -300 260 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MR0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l0a lab=plate0}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l0b lab=reset0}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l0c lab=vss}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l0d lab=vss}
N 520 -330 520 -360 {lab=plate1}
N 460 -300 500 -300 {lab=gate1}
N 520 -270 520 -240 {lab=vss}
N 520 -300 560 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MS1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l1a lab=plate1}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l1b lab=gate1}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l1c lab=vss}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l1d lab=vss}
N 820 -330 820 -360 {lab=plate1}
N 760 -300 800 -300 {lab=reset1}
N 820 -270 820 -240 {lab=vss}
N 820 -300 860 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MR1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l2a lab=plate1}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l2b lab=reset1}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l2c lab=vss}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l2d lab=vss}
N 1120 -330 1120 -360 {lab=plate2}
N 1060 -300 1100 -300 {lab=gate2}
N 1120 -270 1120 -240 {lab=vss}
N 1120 -300 1160 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MS2
W=0.42
L=0.15
nf=1
mult=3
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l3a lab=plate2}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l3b lab=gate2}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l3c lab=vss}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l3d lab=vss}
N 1420 -330 1420 -360 {lab=plate2}
N 1360 -300 1400 -300 {lab=reset2}
N 1420 -270 1420 -240 {lab=vss}
N 1420 -300 1460 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MR2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l4a lab=plate2}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l4b lab=reset2}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l4c lab=vss}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l4d lab=vss}
N 1720 -330 1720 -360 {lab=plate3}
N 1660 -300 1700 -300 {lab=gate3}
N 1720 -270 1720 -240 {lab=vss}
N 1720 -300 1760 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MS3
W=0.42
L=0.15
nf=1
mult=7
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -360 0 0 {name=l5a lab=plate3}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l5b lab=gate3}
C {devices/lab_pin.sym} 1720 -240 0 0 {name=l5c lab=vss}
C {devices/lab_pin.sym} 1760 -300 0 1 {name=l5d lab=vss}
N 2020 -330 2020 -360 {lab=plate3}
N 1960 -300 2000 -300 {lab=reset3}
N 2020 -270 2020 -240 {lab=vss}
N 2020 -300 2060 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MR3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l6a lab=plate3}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l6b lab=reset3}
C {devices/lab_pin.sym} 2020 -240 0 0 {name=l6c lab=vss}
C {devices/lab_pin.sym} 2060 -300 0 1 {name=l6d lab=vss}
N 2320 -330 2320 -360 {lab=plate4}
N 2260 -300 2300 -300 {lab=gate4}
N 2320 -270 2320 -240 {lab=vss}
N 2320 -300 2360 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MS4
W=0.42
L=0.15
nf=1
mult=14
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -360 0 0 {name=l7a lab=plate4}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l7b lab=gate4}
C {devices/lab_pin.sym} 2320 -240 0 0 {name=l7c lab=vss}
C {devices/lab_pin.sym} 2360 -300 0 1 {name=l7d lab=vss}
N 2620 -330 2620 -360 {lab=plate4}
N 2560 -300 2600 -300 {lab=reset4}
N 2620 -270 2620 -240 {lab=vss}
N 2620 -300 2660 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MR4
W=0.42
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2620 -360 0 0 {name=l8a lab=plate4}
C {devices/lab_pin.sym} 2560 -300 0 0 {name=l8b lab=reset4}
C {devices/lab_pin.sym} 2620 -240 0 0 {name=l8c lab=vss}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l8d lab=vss}
N 2920 -330 2920 -360 {lab=plate5}
N 2860 -300 2900 -300 {lab=gate5}
N 2920 -270 2920 -240 {lab=vss}
N 2920 -300 2960 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -300 0 0 {name=MS5
W=0.42
L=0.15
nf=1
mult=28
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2920 -360 0 0 {name=l9a lab=plate5}
C {devices/lab_pin.sym} 2860 -300 0 0 {name=l9b lab=gate5}
C {devices/lab_pin.sym} 2920 -240 0 0 {name=l9c lab=vss}
C {devices/lab_pin.sym} 2960 -300 0 1 {name=l9d lab=vss}
N 3220 -330 3220 -360 {lab=plate5}
N 3160 -300 3200 -300 {lab=reset5}
N 3220 -270 3220 -240 {lab=vss}
N 3220 -300 3260 -300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=MR5
W=0.42
L=0.15
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -360 0 0 {name=l10a lab=plate5}
C {devices/lab_pin.sym} 3160 -300 0 0 {name=l10b lab=reset5}
C {devices/lab_pin.sym} 3220 -240 0 0 {name=l10c lab=vss}
C {devices/lab_pin.sym} 3260 -300 0 1 {name=l10d lab=vss}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=top}
C {devices/iopin.sym} 40 -580 0 0 {name=p2 lab=plate0}
C {devices/iopin.sym} 40 -560 0 0 {name=p3 lab=plate1}
C {devices/iopin.sym} 40 -540 0 0 {name=p4 lab=plate2}
C {devices/iopin.sym} 40 -520 0 0 {name=p5 lab=plate3}
C {devices/iopin.sym} 40 -500 0 0 {name=p6 lab=plate4}
C {devices/iopin.sym} 40 -480 0 0 {name=p7 lab=plate5}
C {devices/iopin.sym} 40 -460 0 0 {name=p8 lab=reset0}
C {devices/iopin.sym} 40 -440 0 0 {name=p9 lab=gate1}
C {devices/iopin.sym} 40 -420 0 0 {name=p10 lab=reset1}
C {devices/iopin.sym} 40 -400 0 0 {name=p11 lab=gate2}
C {devices/iopin.sym} 40 -380 0 0 {name=p12 lab=reset2}
C {devices/iopin.sym} 40 -360 0 0 {name=p13 lab=gate3}
C {devices/iopin.sym} 40 -340 0 0 {name=p14 lab=reset3}
C {devices/iopin.sym} 40 -320 0 0 {name=p15 lab=gate4}
C {devices/iopin.sym} 40 -300 0 0 {name=p16 lab=reset4}
C {devices/iopin.sym} 40 -280 0 0 {name=p17 lab=gate5}
C {devices/iopin.sym} 40 -260 0 0 {name=p18 lab=reset5}
C {devices/iopin.sym} 40 -240 0 0 {name=p19 lab=dummy}
C {devices/iopin.sym} 40 -220 0 0 {name=p20 lab=vss}
