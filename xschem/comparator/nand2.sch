v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NAND of the trim decode and the plate-reset gates, every device 0.42/0.15 um.
a drives the nfet next to vss.} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=a}
N -200 100 -170 100 {lab=a}
C {devices/lab_pin.sym} -170 100 0 1 {name=l2 sig_type=std_logic lab=a}
C {devices/ipin.sym} -200 140 0 0 {name=p3 lab=b}
N -200 140 -170 140 {lab=b}
C {devices/lab_pin.sym} -170 140 0 1 {name=l4 sig_type=std_logic lab=b}
C {devices/iopin.sym} -200 180 0 0 {name=p5 lab=vdd}
N -200 180 -170 180 {lab=vdd}
C {devices/lab_pin.sym} -170 180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 220 0 0 {name=p7 lab=vss}
N -200 220 -170 220 {lab=vss}
C {devices/lab_pin.sym} -170 220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/opin.sym} -300 1100 0 0 {name=p9 lab=out}
N -300 1100 -330 1100 {lab=out}
C {devices/lab_pin.sym} -330 1100 0 0 {name=l10 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mpa
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 170 220 150 {lab=vdd}
C {devices/lab_pin.sym} 220 150 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 220 230 220 250 {lab=out}
C {devices/lab_pin.sym} 220 250 0 0 {name=l12 sig_type=std_logic lab=out}
N 180 200 160 200 {lab=a}
C {devices/lab_pin.sym} 160 200 0 0 {name=l13 sig_type=std_logic lab=a}
N 220 200 240 200 {lab=vdd}
C {devices/lab_pin.sym} 240 200 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mpb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 480 170 480 150 {lab=vdd}
C {devices/lab_pin.sym} 480 150 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 480 230 480 250 {lab=out}
C {devices/lab_pin.sym} 480 250 0 0 {name=l16 sig_type=std_logic lab=out}
N 440 200 420 200 {lab=b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l17 sig_type=std_logic lab=b}
N 480 200 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=Mnb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 390 220 370 {lab=out}
C {devices/lab_pin.sym} 220 370 0 0 {name=l19 sig_type=std_logic lab=out}
N 220 450 220 470 {lab=middle}
C {devices/lab_pin.sym} 220 470 0 0 {name=l20 sig_type=std_logic lab=middle}
N 180 420 160 420 {lab=b}
C {devices/lab_pin.sym} 160 420 0 0 {name=l21 sig_type=std_logic lab=b}
N 220 420 240 420 {lab=vss}
C {devices/lab_pin.sym} 240 420 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=Mna
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 480 390 480 370 {lab=middle}
C {devices/lab_pin.sym} 480 370 0 0 {name=l23 sig_type=std_logic lab=middle}
N 480 450 480 470 {lab=vss}
C {devices/lab_pin.sym} 480 470 0 0 {name=l24 sig_type=std_logic lab=vss}
N 440 420 420 420 {lab=a}
C {devices/lab_pin.sym} 420 420 0 0 {name=l25 sig_type=std_logic lab=a}
N 480 420 500 420 {lab=vss}
C {devices/lab_pin.sym} 500 420 0 1 {name=l26 sig_type=std_logic lab=vss}
