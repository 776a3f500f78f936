v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage. Each output is pulled up through one inverter from its own latch output and pulled down
through two from the other, and a weak cross-coupled pair holds both through the reset phase.} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=xp}
N -200 100 -170 100 {lab=xp}
C {devices/lab_pin.sym} -170 100 0 1 {name=l2 sig_type=std_logic lab=xp}
C {devices/ipin.sym} -200 140 0 0 {name=p3 lab=xn}
N -200 140 -170 140 {lab=xn}
C {devices/lab_pin.sym} -170 140 0 1 {name=l4 sig_type=std_logic lab=xn}
C {devices/iopin.sym} -200 180 0 0 {name=p5 lab=vdd}
N -200 180 -170 180 {lab=vdd}
C {devices/lab_pin.sym} -170 180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 220 0 0 {name=p7 lab=vss}
N -200 220 -170 220 {lab=vss}
C {devices/lab_pin.sym} -170 220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/opin.sym} -300 1100 0 0 {name=p9 lab=outp}
N -300 1100 -330 1100 {lab=outp}
C {devices/lab_pin.sym} -330 1100 0 0 {name=l10 sig_type=std_logic lab=outp}
C {devices/opin.sym} -300 1140 0 0 {name=p11 lab=outn}
N -300 1140 -330 1140 {lab=outn}
C {devices/lab_pin.sym} -330 1140 0 0 {name=l12 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mdrive_inverter_p_n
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
model=nfet_01v8
spiceprefix=X}
N 220 170 220 150 {lab=xp_bar}
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 sig_type=std_logic lab=xp_bar}
N 220 230 220 250 {lab=vss}
C {devices/lab_pin.sym} 220 250 0 0 {name=l14 sig_type=std_logic lab=vss}
N 180 200 160 200 {lab=xp}
C {devices/lab_pin.sym} 160 200 0 0 {name=l15 sig_type=std_logic lab=xp}
N 220 200 240 200 {lab=vss}
C {devices/lab_pin.sym} 240 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mdrive_inverter_p_p
W=1.68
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
C {devices/lab_pin.sym} 480 150 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 480 230 480 250 {lab=xp_bar}
C {devices/lab_pin.sym} 480 250 0 0 {name=l18 sig_type=std_logic lab=xp_bar}
N 440 200 420 200 {lab=xp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l19 sig_type=std_logic lab=xp}
N 480 200 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Mdrive_buffer_p_n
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
N 740 170 740 150 {lab=xp_buffered}
C {devices/lab_pin.sym} 740 150 0 0 {name=l21 sig_type=std_logic lab=xp_buffered}
N 740 230 740 250 {lab=vss}
C {devices/lab_pin.sym} 740 250 0 0 {name=l22 sig_type=std_logic lab=vss}
N 700 200 680 200 {lab=xp_bar}
C {devices/lab_pin.sym} 680 200 0 0 {name=l23 sig_type=std_logic lab=xp_bar}
N 740 200 760 200 {lab=vss}
C {devices/lab_pin.sym} 760 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=Mdrive_buffer_p_p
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
N 1000 170 1000 150 {lab=vdd}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 1000 230 1000 250 {lab=xp_buffered}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l26 sig_type=std_logic lab=xp_buffered}
N 960 200 940 200 {lab=xp_bar}
C {devices/lab_pin.sym} 940 200 0 0 {name=l27 sig_type=std_logic lab=xp_bar}
N 1000 200 1020 200 {lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=Mdrive_inverter_n_n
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
model=nfet_01v8
spiceprefix=X}
N 220 390 220 370 {lab=xn_bar}
C {devices/lab_pin.sym} 220 370 0 0 {name=l29 sig_type=std_logic lab=xn_bar}
N 220 450 220 470 {lab=vss}
C {devices/lab_pin.sym} 220 470 0 0 {name=l30 sig_type=std_logic lab=vss}
N 180 420 160 420 {lab=xn}
C {devices/lab_pin.sym} 160 420 0 0 {name=l31 sig_type=std_logic lab=xn}
N 220 420 240 420 {lab=vss}
C {devices/lab_pin.sym} 240 420 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=Mdrive_inverter_n_p
W=1.68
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
N 480 390 480 370 {lab=vdd}
C {devices/lab_pin.sym} 480 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 480 450 480 470 {lab=xn_bar}
C {devices/lab_pin.sym} 480 470 0 0 {name=l34 sig_type=std_logic lab=xn_bar}
N 440 420 420 420 {lab=xn}
C {devices/lab_pin.sym} 420 420 0 0 {name=l35 sig_type=std_logic lab=xn}
N 480 420 500 420 {lab=vdd}
C {devices/lab_pin.sym} 500 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=Mdrive_buffer_n_n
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
N 740 390 740 370 {lab=xn_buffered}
C {devices/lab_pin.sym} 740 370 0 0 {name=l37 sig_type=std_logic lab=xn_buffered}
N 740 450 740 470 {lab=vss}
C {devices/lab_pin.sym} 740 470 0 0 {name=l38 sig_type=std_logic lab=vss}
N 700 420 680 420 {lab=xn_bar}
C {devices/lab_pin.sym} 680 420 0 0 {name=l39 sig_type=std_logic lab=xn_bar}
N 740 420 760 420 {lab=vss}
C {devices/lab_pin.sym} 760 420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=Mdrive_buffer_n_p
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
N 1000 390 1000 370 {lab=vdd}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 1000 450 1000 470 {lab=xn_buffered}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l42 sig_type=std_logic lab=xn_buffered}
N 960 420 940 420 {lab=xn_bar}
C {devices/lab_pin.sym} 940 420 0 0 {name=l43 sig_type=std_logic lab=xn_bar}
N 1000 420 1020 420 {lab=vdd}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=Mdrive_up_p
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
N 220 610 220 590 {lab=vdd}
C {devices/lab_pin.sym} 220 590 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 220 670 220 690 {lab=outp}
C {devices/lab_pin.sym} 220 690 0 0 {name=l46 sig_type=std_logic lab=outp}
N 180 640 160 640 {lab=xp_bar}
C {devices/lab_pin.sym} 160 640 0 0 {name=l47 sig_type=std_logic lab=xp_bar}
N 220 640 240 640 {lab=vdd}
C {devices/lab_pin.sym} 240 640 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 640 0 0 {name=Mdrive_down_p
W=1.5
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
N 480 610 480 590 {lab=outp}
C {devices/lab_pin.sym} 480 590 0 0 {name=l49 sig_type=std_logic lab=outp}
N 480 670 480 690 {lab=vss}
C {devices/lab_pin.sym} 480 690 0 0 {name=l50 sig_type=std_logic lab=vss}
N 440 640 420 640 {lab=xn_buffered}
C {devices/lab_pin.sym} 420 640 0 0 {name=l51 sig_type=std_logic lab=xn_buffered}
N 480 640 500 640 {lab=vss}
C {devices/lab_pin.sym} 500 640 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=Mdrive_up_n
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
N 740 610 740 590 {lab=vdd}
C {devices/lab_pin.sym} 740 590 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 740 670 740 690 {lab=outn}
C {devices/lab_pin.sym} 740 690 0 0 {name=l54 sig_type=std_logic lab=outn}
N 700 640 680 640 {lab=xn_bar}
C {devices/lab_pin.sym} 680 640 0 0 {name=l55 sig_type=std_logic lab=xn_bar}
N 740 640 760 640 {lab=vdd}
C {devices/lab_pin.sym} 760 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 640 0 0 {name=Mdrive_down_n
W=1.5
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
N 1000 610 1000 590 {lab=outn}
C {devices/lab_pin.sym} 1000 590 0 0 {name=l57 sig_type=std_logic lab=outn}
N 1000 670 1000 690 {lab=vss}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l58 sig_type=std_logic lab=vss}
N 960 640 940 640 {lab=xp_buffered}
C {devices/lab_pin.sym} 940 640 0 0 {name=l59 sig_type=std_logic lab=xp_buffered}
N 1000 640 1020 640 {lab=vss}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=Mhold_p_n
W=0.42
L=0.5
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
N 220 830 220 810 {lab=outp}
C {devices/lab_pin.sym} 220 810 0 0 {name=l61 sig_type=std_logic lab=outp}
N 220 890 220 910 {lab=vss}
C {devices/lab_pin.sym} 220 910 0 0 {name=l62 sig_type=std_logic lab=vss}
N 180 860 160 860 {lab=outn}
C {devices/lab_pin.sym} 160 860 0 0 {name=l63 sig_type=std_logic lab=outn}
N 220 860 240 860 {lab=vss}
C {devices/lab_pin.sym} 240 860 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 860 0 0 {name=Mhold_p_p
W=0.42
L=0.5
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
N 480 830 480 810 {lab=vdd}
C {devices/lab_pin.sym} 480 810 0 0 {name=l65 sig_type=std_logic lab=vdd}
N 480 890 480 910 {lab=outp}
C {devices/lab_pin.sym} 480 910 0 0 {name=l66 sig_type=std_logic lab=outp}
N 440 860 420 860 {lab=outn}
C {devices/lab_pin.sym} 420 860 0 0 {name=l67 sig_type=std_logic lab=outn}
N 480 860 500 860 {lab=vdd}
C {devices/lab_pin.sym} 500 860 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 860 0 0 {name=Mhold_n_n
W=0.42
L=0.5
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
N 740 830 740 810 {lab=outn}
C {devices/lab_pin.sym} 740 810 0 0 {name=l69 sig_type=std_logic lab=outn}
N 740 890 740 910 {lab=vss}
C {devices/lab_pin.sym} 740 910 0 0 {name=l70 sig_type=std_logic lab=vss}
N 700 860 680 860 {lab=outp}
C {devices/lab_pin.sym} 680 860 0 0 {name=l71 sig_type=std_logic lab=outp}
N 740 860 760 860 {lab=vss}
C {devices/lab_pin.sym} 760 860 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 860 0 0 {name=Mhold_n_p
W=0.42
L=0.5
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
N 1000 830 1000 810 {lab=vdd}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l73 sig_type=std_logic lab=vdd}
N 1000 890 1000 910 {lab=outn}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l74 sig_type=std_logic lab=outn}
N 960 860 940 860 {lab=outp}
C {devices/lab_pin.sym} 940 860 0 0 {name=l75 sig_type=std_logic lab=outp}
N 1000 860 1020 860 {lab=vdd}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l76 sig_type=std_logic lab=vdd}
