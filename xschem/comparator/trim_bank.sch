v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One trim bank. The capacitor array's top plate is the input drain, and its dummy ring is tied to vss.
The fingers are wiring to the netlister, so this view holds only the bit switches.} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=gate1}
N -200 100 -170 100 {lab=gate1}
C {devices/lab_pin.sym} -170 100 0 1 {name=l2 sig_type=std_logic lab=gate1}
C {devices/ipin.sym} -200 140 0 0 {name=p3 lab=gate2}
N -200 140 -170 140 {lab=gate2}
C {devices/lab_pin.sym} -170 140 0 1 {name=l4 sig_type=std_logic lab=gate2}
C {devices/ipin.sym} -200 180 0 0 {name=p5 lab=gate3}
N -200 180 -170 180 {lab=gate3}
C {devices/lab_pin.sym} -170 180 0 1 {name=l6 sig_type=std_logic lab=gate3}
C {devices/ipin.sym} -200 220 0 0 {name=p7 lab=gate4}
N -200 220 -170 220 {lab=gate4}
C {devices/lab_pin.sym} -170 220 0 1 {name=l8 sig_type=std_logic lab=gate4}
C {devices/ipin.sym} -200 260 0 0 {name=p9 lab=gate5}
N -200 260 -170 260 {lab=gate5}
C {devices/lab_pin.sym} -170 260 0 1 {name=l10 sig_type=std_logic lab=gate5}
C {devices/ipin.sym} -200 300 0 0 {name=p11 lab=reset0}
N -200 300 -170 300 {lab=reset0}
C {devices/lab_pin.sym} -170 300 0 1 {name=l12 sig_type=std_logic lab=reset0}
C {devices/ipin.sym} -200 340 0 0 {name=p13 lab=reset1}
N -200 340 -170 340 {lab=reset1}
C {devices/lab_pin.sym} -170 340 0 1 {name=l14 sig_type=std_logic lab=reset1}
C {devices/ipin.sym} -200 380 0 0 {name=p15 lab=reset2}
N -200 380 -170 380 {lab=reset2}
C {devices/lab_pin.sym} -170 380 0 1 {name=l16 sig_type=std_logic lab=reset2}
C {devices/ipin.sym} -200 420 0 0 {name=p17 lab=reset3}
N -200 420 -170 420 {lab=reset3}
C {devices/lab_pin.sym} -170 420 0 1 {name=l18 sig_type=std_logic lab=reset3}
C {devices/ipin.sym} -200 460 0 0 {name=p19 lab=reset4}
N -200 460 -170 460 {lab=reset4}
C {devices/lab_pin.sym} -170 460 0 1 {name=l20 sig_type=std_logic lab=reset4}
C {devices/ipin.sym} -200 500 0 0 {name=p21 lab=reset5}
N -200 500 -170 500 {lab=reset5}
C {devices/lab_pin.sym} -170 500 0 1 {name=l22 sig_type=std_logic lab=reset5}
C {devices/iopin.sym} -200 540 0 0 {name=p23 lab=vss}
N -200 540 -170 540 {lab=vss}
C {devices/lab_pin.sym} -170 540 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/opin.sym} -300 1100 0 0 {name=p25 lab=top}
N -300 1100 -330 1100 {lab=top}
C {devices/lab_pin.sym} -330 1100 0 0 {name=l26 sig_type=std_logic lab=top}
C {caparray_l1p525.sym} 400 400 0 0 {name=xarray}
N 260 20 230 20 {lab=top}
C {devices/lab_pin.sym} 230 20 0 0 {name=l27 sig_type=std_logic lab=top}
N 260 60 230 60 {lab=plate0}
C {devices/lab_pin.sym} 230 60 0 0 {name=l28 sig_type=std_logic lab=plate0}
N 260 100 230 100 {lab=plate1}
C {devices/lab_pin.sym} 230 100 0 0 {name=l29 sig_type=std_logic lab=plate1}
N 260 140 230 140 {lab=plate2}
C {devices/lab_pin.sym} 230 140 0 0 {name=l30 sig_type=std_logic lab=plate2}
N 260 180 230 180 {lab=plate3}
C {devices/lab_pin.sym} 230 180 0 0 {name=l31 sig_type=std_logic lab=plate3}
N 260 220 230 220 {lab=plate4}
C {devices/lab_pin.sym} 230 220 0 0 {name=l32 sig_type=std_logic lab=plate4}
N 260 260 230 260 {lab=plate5}
C {devices/lab_pin.sym} 230 260 0 0 {name=l33 sig_type=std_logic lab=plate5}
N 260 300 230 300 {lab=reset0}
C {devices/lab_pin.sym} 230 300 0 0 {name=l34 sig_type=std_logic lab=reset0}
N 260 340 230 340 {lab=gate1}
C {devices/lab_pin.sym} 230 340 0 0 {name=l35 sig_type=std_logic lab=gate1}
N 260 380 230 380 {lab=reset1}
C {devices/lab_pin.sym} 230 380 0 0 {name=l36 sig_type=std_logic lab=reset1}
N 260 420 230 420 {lab=gate2}
C {devices/lab_pin.sym} 230 420 0 0 {name=l37 sig_type=std_logic lab=gate2}
N 260 460 230 460 {lab=reset2}
C {devices/lab_pin.sym} 230 460 0 0 {name=l38 sig_type=std_logic lab=reset2}
N 260 500 230 500 {lab=gate3}
C {devices/lab_pin.sym} 230 500 0 0 {name=l39 sig_type=std_logic lab=gate3}
N 260 540 230 540 {lab=reset3}
C {devices/lab_pin.sym} 230 540 0 0 {name=l40 sig_type=std_logic lab=reset3}
N 260 580 230 580 {lab=gate4}
C {devices/lab_pin.sym} 230 580 0 0 {name=l41 sig_type=std_logic lab=gate4}
N 260 620 230 620 {lab=reset4}
C {devices/lab_pin.sym} 230 620 0 0 {name=l42 sig_type=std_logic lab=reset4}
N 260 660 230 660 {lab=gate5}
C {devices/lab_pin.sym} 230 660 0 0 {name=l43 sig_type=std_logic lab=gate5}
N 260 700 230 700 {lab=reset5}
C {devices/lab_pin.sym} 230 700 0 0 {name=l44 sig_type=std_logic lab=reset5}
N 260 740 230 740 {lab=vss}
C {devices/lab_pin.sym} 230 740 0 0 {name=l45 sig_type=std_logic lab=vss}
N 260 780 230 780 {lab=vss}
C {devices/lab_pin.sym} 230 780 0 0 {name=l46 sig_type=std_logic lab=vss}
