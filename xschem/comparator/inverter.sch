v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static inverter of the trim decode, nfet 0.42/0.15 um and pfet 0.84/0.15 um.} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=in}
N -200 100 -170 100 {lab=in}
C {devices/lab_pin.sym} -170 100 0 1 {name=l2 sig_type=std_logic lab=in}
C {devices/iopin.sym} -200 140 0 0 {name=p3 lab=vdd}
N -200 140 -170 140 {lab=vdd}
C {devices/lab_pin.sym} -170 140 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 180 0 0 {name=p5 lab=vss}
N -200 180 -170 180 {lab=vss}
C {devices/lab_pin.sym} -170 180 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/opin.sym} -300 1100 0 0 {name=p7 lab=out}
N -300 1100 -330 1100 {lab=out}
C {devices/lab_pin.sym} -330 1100 0 0 {name=l8 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mn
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
N 220 170 220 150 {lab=out}
C {devices/lab_pin.sym} 220 150 0 0 {name=l9 sig_type=std_logic lab=out}
N 220 230 220 250 {lab=vss}
C {devices/lab_pin.sym} 220 250 0 0 {name=l10 sig_type=std_logic lab=vss}
N 180 200 160 200 {lab=in}
C {devices/lab_pin.sym} 160 200 0 0 {name=l11 sig_type=std_logic lab=in}
N 220 200 240 200 {lab=vss}
C {devices/lab_pin.sym} 240 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mp
W=0.84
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
C {devices/lab_pin.sym} 480 150 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 480 230 480 250 {lab=out}
C {devices/lab_pin.sym} 480 250 0 0 {name=l14 sig_type=std_logic lab=out}
N 440 200 420 200 {lab=in}
C {devices/lab_pin.sym} 420 200 0 0 {name=l15 sig_type=std_logic lab=in}
N 480 200 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
