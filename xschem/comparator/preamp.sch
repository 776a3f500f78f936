v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dynamic preamp. The input pair integrates on drain_p and drain_n, which nfets reset a threshold below vdd,
and the stacked cross-coupled pair regenerates onto dp and dn, which pfets reset to vdd.} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=inp}
N -200 100 -170 100 {lab=inp}
C {devices/lab_pin.sym} -170 100 0 1 {name=l2 sig_type=std_logic lab=inp}
C {devices/ipin.sym} -200 140 0 0 {name=p3 lab=inn}
N -200 140 -170 140 {lab=inn}
C {devices/lab_pin.sym} -170 140 0 1 {name=l4 sig_type=std_logic lab=inn}
C {devices/ipin.sym} -200 180 0 0 {name=p5 lab=clock_bar}
N -200 180 -170 180 {lab=clock_bar}
C {devices/lab_pin.sym} -170 180 0 1 {name=l6 sig_type=std_logic lab=clock_bar}
C {devices/ipin.sym} -200 220 0 0 {name=p7 lab=clock_buffered}
N -200 220 -170 220 {lab=clock_buffered}
C {devices/lab_pin.sym} -170 220 0 1 {name=l8 sig_type=std_logic lab=clock_buffered}
C {devices/iopin.sym} -200 260 0 0 {name=p9 lab=vdd}
N -200 260 -170 260 {lab=vdd}
C {devices/lab_pin.sym} -170 260 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p11 lab=vss}
N -200 300 -170 300 {lab=vss}
C {devices/lab_pin.sym} -170 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/opin.sym} -300 1100 0 0 {name=p13 lab=drain_p}
N -300 1100 -330 1100 {lab=drain_p}
C {devices/lab_pin.sym} -330 1100 0 0 {name=l14 sig_type=std_logic lab=drain_p}
C {devices/opin.sym} -300 1140 0 0 {name=p15 lab=drain_n}
N -300 1140 -330 1140 {lab=drain_n}
C {devices/lab_pin.sym} -330 1140 0 0 {name=l16 sig_type=std_logic lab=drain_n}
C {devices/opin.sym} -300 1180 0 0 {name=p17 lab=dp}
N -300 1180 -330 1180 {lab=dp}
C {devices/lab_pin.sym} -330 1180 0 0 {name=l18 sig_type=std_logic lab=dp}
C {devices/opin.sym} -300 1220 0 0 {name=p19 lab=dn}
N -300 1220 -330 1220 {lab=dn}
C {devices/lab_pin.sym} -330 1220 0 0 {name=l20 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mtail
W=16
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 170 220 150 {lab=source}
C {devices/lab_pin.sym} 220 150 0 0 {name=l21 sig_type=std_logic lab=source}
N 220 230 220 250 {lab=vss}
C {devices/lab_pin.sym} 220 250 0 0 {name=l22 sig_type=std_logic lab=vss}
N 180 200 160 200 {lab=clock_buffered}
C {devices/lab_pin.sym} 160 200 0 0 {name=l23 sig_type=std_logic lab=clock_buffered}
N 220 200 240 200 {lab=vss}
C {devices/lab_pin.sym} 240 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=Minput_p
W=24
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 480 170 480 150 {lab=drain_p}
C {devices/lab_pin.sym} 480 150 0 0 {name=l25 sig_type=std_logic lab=drain_p}
N 480 230 480 250 {lab=source}
C {devices/lab_pin.sym} 480 250 0 0 {name=l26 sig_type=std_logic lab=source}
N 440 200 420 200 {lab=inp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l27 sig_type=std_logic lab=inp}
N 480 200 500 200 {lab=vss}
C {devices/lab_pin.sym} 500 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Minput_n
W=24
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 740 170 740 150 {lab=drain_n}
C {devices/lab_pin.sym} 740 150 0 0 {name=l29 sig_type=std_logic lab=drain_n}
N 740 230 740 250 {lab=source}
C {devices/lab_pin.sym} 740 250 0 0 {name=l30 sig_type=std_logic lab=source}
N 700 200 680 200 {lab=inn}
C {devices/lab_pin.sym} 680 200 0 0 {name=l31 sig_type=std_logic lab=inn}
N 740 200 760 200 {lab=vss}
C {devices/lab_pin.sym} 760 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=Mstacked_p
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1000 170 1000 150 {lab=dp}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l33 sig_type=std_logic lab=dp}
N 1000 230 1000 250 {lab=drain_p}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l34 sig_type=std_logic lab=drain_p}
N 960 200 940 200 {lab=dn}
C {devices/lab_pin.sym} 940 200 0 0 {name=l35 sig_type=std_logic lab=dn}
N 1000 200 1020 200 {lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=Mstacked_n
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 390 220 370 {lab=dn}
C {devices/lab_pin.sym} 220 370 0 0 {name=l37 sig_type=std_logic lab=dn}
N 220 450 220 470 {lab=drain_n}
C {devices/lab_pin.sym} 220 470 0 0 {name=l38 sig_type=std_logic lab=drain_n}
N 180 420 160 420 {lab=dp}
C {devices/lab_pin.sym} 160 420 0 0 {name=l39 sig_type=std_logic lab=dp}
N 220 420 240 420 {lab=vss}
C {devices/lab_pin.sym} 240 420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=Mdrain_reset_p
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
N 480 390 480 370 {lab=vdd}
C {devices/lab_pin.sym} 480 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 480 450 480 470 {lab=drain_p}
C {devices/lab_pin.sym} 480 470 0 0 {name=l42 sig_type=std_logic lab=drain_p}
N 440 420 420 420 {lab=clock_bar}
C {devices/lab_pin.sym} 420 420 0 0 {name=l43 sig_type=std_logic lab=clock_bar}
N 480 420 500 420 {lab=vss}
C {devices/lab_pin.sym} 500 420 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=Mdrain_reset_n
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
N 740 390 740 370 {lab=vdd}
C {devices/lab_pin.sym} 740 370 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 740 450 740 470 {lab=drain_n}
C {devices/lab_pin.sym} 740 470 0 0 {name=l46 sig_type=std_logic lab=drain_n}
N 700 420 680 420 {lab=clock_bar}
C {devices/lab_pin.sym} 680 420 0 0 {name=l47 sig_type=std_logic lab=clock_bar}
N 740 420 760 420 {lab=vss}
C {devices/lab_pin.sym} 760 420 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=Minner_equalizer
W=2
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
N 1000 390 1000 370 {lab=drain_p}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l49 sig_type=std_logic lab=drain_p}
N 1000 450 1000 470 {lab=drain_n}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l50 sig_type=std_logic lab=drain_n}
N 960 420 940 420 {lab=clock_buffered}
C {devices/lab_pin.sym} 940 420 0 0 {name=l51 sig_type=std_logic lab=clock_buffered}
N 1000 420 1020 420 {lab=vdd}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=Minner_equalizer_n
W=8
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
N 220 610 220 590 {lab=drain_p}
C {devices/lab_pin.sym} 220 590 0 0 {name=l53 sig_type=std_logic lab=drain_p}
N 220 670 220 690 {lab=drain_n}
C {devices/lab_pin.sym} 220 690 0 0 {name=l54 sig_type=std_logic lab=drain_n}
N 180 640 160 640 {lab=clock_bar}
C {devices/lab_pin.sym} 160 640 0 0 {name=l55 sig_type=std_logic lab=clock_bar}
N 220 640 240 640 {lab=vss}
C {devices/lab_pin.sym} 240 640 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 640 0 0 {name=Mreset_p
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
model=pfet_01v8
spiceprefix=X}
N 480 610 480 590 {lab=vdd}
C {devices/lab_pin.sym} 480 590 0 0 {name=l57 sig_type=std_logic lab=vdd}
N 480 670 480 690 {lab=dp}
C {devices/lab_pin.sym} 480 690 0 0 {name=l58 sig_type=std_logic lab=dp}
N 440 640 420 640 {lab=clock_buffered}
C {devices/lab_pin.sym} 420 640 0 0 {name=l59 sig_type=std_logic lab=clock_buffered}
N 480 640 500 640 {lab=vdd}
C {devices/lab_pin.sym} 500 640 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=Mreset_n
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
model=pfet_01v8
spiceprefix=X}
N 740 610 740 590 {lab=vdd}
C {devices/lab_pin.sym} 740 590 0 0 {name=l61 sig_type=std_logic lab=vdd}
N 740 670 740 690 {lab=dn}
C {devices/lab_pin.sym} 740 690 0 0 {name=l62 sig_type=std_logic lab=dn}
N 700 640 680 640 {lab=clock_buffered}
C {devices/lab_pin.sym} 680 640 0 0 {name=l63 sig_type=std_logic lab=clock_buffered}
N 740 640 760 640 {lab=vdd}
C {devices/lab_pin.sym} 760 640 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=Mouter_equalizer
W=2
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
N 1000 610 1000 590 {lab=dp}
C {devices/lab_pin.sym} 1000 590 0 0 {name=l65 sig_type=std_logic lab=dp}
N 1000 670 1000 690 {lab=dn}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l66 sig_type=std_logic lab=dn}
N 960 640 940 640 {lab=clock_buffered}
C {devices/lab_pin.sym} 940 640 0 0 {name=l67 sig_type=std_logic lab=clock_buffered}
N 1000 640 1020 640 {lab=vdd}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l68 sig_type=std_logic lab=vdd}
