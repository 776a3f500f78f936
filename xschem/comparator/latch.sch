v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail latch. The tail pfets, gated by dp and dn, sit next to the outputs and the cross-coupled pfets
at vdd. The nfets gated by dp and dn hold xp and xn at vss during reset.} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=dp}
N -200 100 -170 100 {lab=dp}
C {devices/lab_pin.sym} -170 100 0 1 {name=l2 sig_type=std_logic lab=dp}
C {devices/ipin.sym} -200 140 0 0 {name=p3 lab=dn}
N -200 140 -170 140 {lab=dn}
C {devices/lab_pin.sym} -170 140 0 1 {name=l4 sig_type=std_logic lab=dn}
C {devices/iopin.sym} -200 180 0 0 {name=p5 lab=vdd}
N -200 180 -170 180 {lab=vdd}
C {devices/lab_pin.sym} -170 180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 220 0 0 {name=p7 lab=vss}
N -200 220 -170 220 {lab=vss}
C {devices/lab_pin.sym} -170 220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/opin.sym} -300 1100 0 0 {name=p9 lab=xp}
N -300 1100 -330 1100 {lab=xp}
C {devices/lab_pin.sym} -330 1100 0 0 {name=l10 sig_type=std_logic lab=xp}
C {devices/opin.sym} -300 1140 0 0 {name=p11 lab=xn}
N -300 1140 -330 1140 {lab=xn}
C {devices/lab_pin.sym} -330 1140 0 0 {name=l12 sig_type=std_logic lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mlatch_up_p
W=4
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
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 220 230 220 250 {lab=latch_middle_p}
C {devices/lab_pin.sym} 220 250 0 0 {name=l14 sig_type=std_logic lab=latch_middle_p}
N 180 200 160 200 {lab=xn}
C {devices/lab_pin.sym} 160 200 0 0 {name=l15 sig_type=std_logic lab=xn}
N 220 200 240 200 {lab=vdd}
C {devices/lab_pin.sym} 240 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mlatch_tail_p
W=4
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
N 480 170 480 150 {lab=latch_middle_p}
C {devices/lab_pin.sym} 480 150 0 0 {name=l17 sig_type=std_logic lab=latch_middle_p}
N 480 230 480 250 {lab=xp}
C {devices/lab_pin.sym} 480 250 0 0 {name=l18 sig_type=std_logic lab=xp}
N 440 200 420 200 {lab=dp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l19 sig_type=std_logic lab=dp}
N 480 200 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Mlatch_down_p
W=1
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
N 740 170 740 150 {lab=xp}
C {devices/lab_pin.sym} 740 150 0 0 {name=l21 sig_type=std_logic lab=xp}
N 740 230 740 250 {lab=vss}
C {devices/lab_pin.sym} 740 250 0 0 {name=l22 sig_type=std_logic lab=vss}
N 700 200 680 200 {lab=xn}
C {devices/lab_pin.sym} 680 200 0 0 {name=l23 sig_type=std_logic lab=xn}
N 740 200 760 200 {lab=vss}
C {devices/lab_pin.sym} 760 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=Mlatch_reset_p
W=1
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
N 1000 170 1000 150 {lab=xp}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l25 sig_type=std_logic lab=xp}
N 1000 230 1000 250 {lab=vss}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l26 sig_type=std_logic lab=vss}
N 960 200 940 200 {lab=dp}
C {devices/lab_pin.sym} 940 200 0 0 {name=l27 sig_type=std_logic lab=dp}
N 1000 200 1020 200 {lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=Mlatch_up_n
W=4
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
N 220 390 220 370 {lab=vdd}
C {devices/lab_pin.sym} 220 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 220 450 220 470 {lab=latch_middle_n}
C {devices/lab_pin.sym} 220 470 0 0 {name=l30 sig_type=std_logic lab=latch_middle_n}
N 180 420 160 420 {lab=xp}
C {devices/lab_pin.sym} 160 420 0 0 {name=l31 sig_type=std_logic lab=xp}
N 220 420 240 420 {lab=vdd}
C {devices/lab_pin.sym} 240 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=Mlatch_tail_n
W=4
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
N 480 390 480 370 {lab=latch_middle_n}
C {devices/lab_pin.sym} 480 370 0 0 {name=l33 sig_type=std_logic lab=latch_middle_n}
N 480 450 480 470 {lab=xn}
C {devices/lab_pin.sym} 480 470 0 0 {name=l34 sig_type=std_logic lab=xn}
N 440 420 420 420 {lab=dn}
C {devices/lab_pin.sym} 420 420 0 0 {name=l35 sig_type=std_logic lab=dn}
N 480 420 500 420 {lab=vdd}
C {devices/lab_pin.sym} 500 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=Mlatch_down_n
W=1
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
N 740 390 740 370 {lab=xn}
C {devices/lab_pin.sym} 740 370 0 0 {name=l37 sig_type=std_logic lab=xn}
N 740 450 740 470 {lab=vss}
C {devices/lab_pin.sym} 740 470 0 0 {name=l38 sig_type=std_logic lab=vss}
N 700 420 680 420 {lab=xp}
C {devices/lab_pin.sym} 680 420 0 0 {name=l39 sig_type=std_logic lab=xp}
N 740 420 760 420 {lab=vss}
C {devices/lab_pin.sym} 760 420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 420 0 0 {name=Mlatch_reset_n
W=1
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
N 1000 390 1000 370 {lab=xn}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l41 sig_type=std_logic lab=xn}
N 1000 450 1000 470 {lab=vss}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l42 sig_type=std_logic lab=vss}
N 960 420 940 420 {lab=dn}
C {devices/lab_pin.sym} 940 420 0 0 {name=l43 sig_type=std_logic lab=dn}
N 1000 420 1020 420 {lab=vss}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l44 sig_type=std_logic lab=vss}
