v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trimmable clocked comparator. Reset while clk is low, evaluate while it is high. outp goes high when inp is above inn
after trim. A positive trim code, trim_sign high, loads drain_p through bank p and moves the trip point up.} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 100 0 0 {name=p1 lab=clk}
N -400 100 -370 100 {lab=clk}
C {devices/lab_pin.sym} -370 100 0 1 {name=l2 sig_type=std_logic lab=clk}
C {devices/ipin.sym} -400 140 0 0 {name=p3 lab=inp}
N -400 140 -370 140 {lab=inp}
C {devices/lab_pin.sym} -370 140 0 1 {name=l4 sig_type=std_logic lab=inp}
C {devices/ipin.sym} -400 180 0 0 {name=p5 lab=inn}
N -400 180 -370 180 {lab=inn}
C {devices/lab_pin.sym} -370 180 0 1 {name=l6 sig_type=std_logic lab=inn}
C {devices/ipin.sym} -400 220 0 0 {name=p7 lab=trim[5:0]}
N -400 220 -370 220 {lab=trim[5:0]}
C {devices/lab_pin.sym} -370 220 0 1 {name=l8 sig_type=std_logic lab=trim[5:0]}
C {devices/ipin.sym} -400 260 0 0 {name=p9 lab=trim_sign}
N -400 260 -370 260 {lab=trim_sign}
C {devices/lab_pin.sym} -370 260 0 1 {name=l10 sig_type=std_logic lab=trim_sign}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
N -400 300 -370 300 {lab=vdd}
C {devices/lab_pin.sym} -370 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 340 0 0 {name=p13 lab=vss}
N -400 340 -370 340 {lab=vss}
C {devices/lab_pin.sym} -370 340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/opin.sym} 3700 100 0 0 {name=p15 lab=outp}
N 3700 100 3670 100 {lab=outp}
C {devices/lab_pin.sym} 3670 100 0 0 {name=l16 sig_type=std_logic lab=outp}
C {devices/opin.sym} 3700 140 0 0 {name=p17 lab=outn}
N 3700 140 3670 140 {lab=outn}
C {devices/lab_pin.sym} 3670 140 0 0 {name=l18 sig_type=std_logic lab=outn}
C {comparator/clock_buffer.sym} 400 400 0 0 {name=xclock}
N 260 340 230 340 {lab=clk}
C {devices/lab_pin.sym} 230 340 0 0 {name=l19 sig_type=std_logic lab=clk}
N 260 380 230 380 {lab=vdd}
C {devices/lab_pin.sym} 230 380 0 0 {name=l20 sig_type=std_logic lab=vdd}
N 260 420 230 420 {lab=vss}
C {devices/lab_pin.sym} 230 420 0 0 {name=l21 sig_type=std_logic lab=vss}
N 540 340 570 340 {lab=clock_bar}
C {devices/lab_pin.sym} 570 340 0 1 {name=l22 sig_type=std_logic lab=clock_bar}
N 540 380 570 380 {lab=clock_buffered}
C {devices/lab_pin.sym} 570 380 0 1 {name=l23 sig_type=std_logic lab=clock_buffered}
N 540 420 570 420 {lab=pulse_bar}
C {devices/lab_pin.sym} 570 420 0 1 {name=l24 sig_type=std_logic lab=pulse_bar}
N 540 460 570 460 {lab=plate_pulse}
C {devices/lab_pin.sym} 570 460 0 1 {name=l25 sig_type=std_logic lab=plate_pulse}
C {comparator/preamp.sym} 1300 400 0 0 {name=xpreamp}
N 1160 300 1130 300 {lab=inp}
C {devices/lab_pin.sym} 1130 300 0 0 {name=l26 sig_type=std_logic lab=inp}
N 1160 340 1130 340 {lab=inn}
C {devices/lab_pin.sym} 1130 340 0 0 {name=l27 sig_type=std_logic lab=inn}
N 1160 380 1130 380 {lab=clock_bar}
C {devices/lab_pin.sym} 1130 380 0 0 {name=l28 sig_type=std_logic lab=clock_bar}
N 1160 420 1130 420 {lab=clock_buffered}
C {devices/lab_pin.sym} 1130 420 0 0 {name=l29 sig_type=std_logic lab=clock_buffered}
N 1160 460 1130 460 {lab=vdd}
C {devices/lab_pin.sym} 1130 460 0 0 {name=l30 sig_type=std_logic lab=vdd}
N 1160 500 1130 500 {lab=vss}
C {devices/lab_pin.sym} 1130 500 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1440 300 1470 300 {lab=drain_p}
C {devices/lab_pin.sym} 1470 300 0 1 {name=l32 sig_type=std_logic lab=drain_p}
N 1440 340 1470 340 {lab=drain_n}
C {devices/lab_pin.sym} 1470 340 0 1 {name=l33 sig_type=std_logic lab=drain_n}
N 1440 380 1470 380 {lab=dp}
C {devices/lab_pin.sym} 1470 380 0 1 {name=l34 sig_type=std_logic lab=dp}
N 1440 420 1470 420 {lab=dn}
C {devices/lab_pin.sym} 1470 420 0 1 {name=l35 sig_type=std_logic lab=dn}
C {comparator/latch.sym} 2200 400 0 0 {name=xlatch}
N 2060 340 2030 340 {lab=dp}
C {devices/lab_pin.sym} 2030 340 0 0 {name=l36 sig_type=std_logic lab=dp}
N 2060 380 2030 380 {lab=dn}
C {devices/lab_pin.sym} 2030 380 0 0 {name=l37 sig_type=std_logic lab=dn}
N 2060 420 2030 420 {lab=vdd}
C {devices/lab_pin.sym} 2030 420 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 2060 460 2030 460 {lab=vss}
C {devices/lab_pin.sym} 2030 460 0 0 {name=l39 sig_type=std_logic lab=vss}
N 2340 340 2370 340 {lab=xp}
C {devices/lab_pin.sym} 2370 340 0 1 {name=l40 sig_type=std_logic lab=xp}
N 2340 380 2370 380 {lab=xn}
C {devices/lab_pin.sym} 2370 380 0 1 {name=l41 sig_type=std_logic lab=xn}
C {comparator/sr_latch.sym} 3100 400 0 0 {name=xoutput}
N 2960 340 2930 340 {lab=xp}
C {devices/lab_pin.sym} 2930 340 0 0 {name=l42 sig_type=std_logic lab=xp}
N 2960 380 2930 380 {lab=xn}
C {devices/lab_pin.sym} 2930 380 0 0 {name=l43 sig_type=std_logic lab=xn}
N 2960 420 2930 420 {lab=vdd}
C {devices/lab_pin.sym} 2930 420 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 2960 460 2930 460 {lab=vss}
C {devices/lab_pin.sym} 2930 460 0 0 {name=l45 sig_type=std_logic lab=vss}
N 3240 340 3270 340 {lab=outp}
C {devices/lab_pin.sym} 3270 340 0 1 {name=l46 sig_type=std_logic lab=outp}
N 3240 380 3270 380 {lab=outn}
C {devices/lab_pin.sym} 3270 380 0 1 {name=l47 sig_type=std_logic lab=outn}
C {comparator/trim_decode.sym} 400 1500 0 0 {name=xdecode}
N 260 1200 230 1200 {lab=trim[5:0]}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l48 sig_type=std_logic lab=trim[5:0]}
N 260 1240 230 1240 {lab=trim_sign}
C {devices/lab_pin.sym} 230 1240 0 0 {name=l49 sig_type=std_logic lab=trim_sign}
N 260 1280 230 1280 {lab=pulse_bar}
C {devices/lab_pin.sym} 230 1280 0 0 {name=l50 sig_type=std_logic lab=pulse_bar}
N 260 1320 230 1320 {lab=vdd}
C {devices/lab_pin.sym} 230 1320 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 260 1360 230 1360 {lab=vss}
C {devices/lab_pin.sym} 230 1360 0 0 {name=l52 sig_type=std_logic lab=vss}
N 540 1200 570 1200 {lab=select_p1}
C {devices/lab_pin.sym} 570 1200 0 1 {name=l53 sig_type=std_logic lab=select_p1}
N 540 1240 570 1240 {lab=select_p2}
C {devices/lab_pin.sym} 570 1240 0 1 {name=l54 sig_type=std_logic lab=select_p2}
N 540 1280 570 1280 {lab=select_p3}
C {devices/lab_pin.sym} 570 1280 0 1 {name=l55 sig_type=std_logic lab=select_p3}
N 540 1320 570 1320 {lab=select_p4}
C {devices/lab_pin.sym} 570 1320 0 1 {name=l56 sig_type=std_logic lab=select_p4}
N 540 1360 570 1360 {lab=select_p5}
C {devices/lab_pin.sym} 570 1360 0 1 {name=l57 sig_type=std_logic lab=select_p5}
N 540 1400 570 1400 {lab=select_n1}
C {devices/lab_pin.sym} 570 1400 0 1 {name=l58 sig_type=std_logic lab=select_n1}
N 540 1440 570 1440 {lab=select_n2}
C {devices/lab_pin.sym} 570 1440 0 1 {name=l59 sig_type=std_logic lab=select_n2}
N 540 1480 570 1480 {lab=select_n3}
C {devices/lab_pin.sym} 570 1480 0 1 {name=l60 sig_type=std_logic lab=select_n3}
N 540 1520 570 1520 {lab=select_n4}
C {devices/lab_pin.sym} 570 1520 0 1 {name=l61 sig_type=std_logic lab=select_n4}
N 540 1560 570 1560 {lab=select_n5}
C {devices/lab_pin.sym} 570 1560 0 1 {name=l62 sig_type=std_logic lab=select_n5}
N 540 1600 570 1600 {lab=reset_p0}
C {devices/lab_pin.sym} 570 1600 0 1 {name=l63 sig_type=std_logic lab=reset_p0}
N 540 1640 570 1640 {lab=reset_p1}
C {devices/lab_pin.sym} 570 1640 0 1 {name=l64 sig_type=std_logic lab=reset_p1}
N 540 1680 570 1680 {lab=reset_p2}
C {devices/lab_pin.sym} 570 1680 0 1 {name=l65 sig_type=std_logic lab=reset_p2}
N 540 1720 570 1720 {lab=reset_n0}
C {devices/lab_pin.sym} 570 1720 0 1 {name=l66 sig_type=std_logic lab=reset_n0}
N 540 1760 570 1760 {lab=reset_n1}
C {devices/lab_pin.sym} 570 1760 0 1 {name=l67 sig_type=std_logic lab=reset_n1}
N 540 1800 570 1800 {lab=reset_n2}
C {devices/lab_pin.sym} 570 1800 0 1 {name=l68 sig_type=std_logic lab=reset_n2}
C {comparator/trim_bank.sym} 1300 1500 0 0 {name=xbank_p}
N 1160 1280 1130 1280 {lab=select_p1}
C {devices/lab_pin.sym} 1130 1280 0 0 {name=l69 sig_type=std_logic lab=select_p1}
N 1160 1320 1130 1320 {lab=select_p2}
C {devices/lab_pin.sym} 1130 1320 0 0 {name=l70 sig_type=std_logic lab=select_p2}
N 1160 1360 1130 1360 {lab=select_p3}
C {devices/lab_pin.sym} 1130 1360 0 0 {name=l71 sig_type=std_logic lab=select_p3}
N 1160 1400 1130 1400 {lab=select_p4}
C {devices/lab_pin.sym} 1130 1400 0 0 {name=l72 sig_type=std_logic lab=select_p4}
N 1160 1440 1130 1440 {lab=select_p5}
C {devices/lab_pin.sym} 1130 1440 0 0 {name=l73 sig_type=std_logic lab=select_p5}
N 1160 1480 1130 1480 {lab=reset_p0}
C {devices/lab_pin.sym} 1130 1480 0 0 {name=l74 sig_type=std_logic lab=reset_p0}
N 1160 1520 1130 1520 {lab=reset_p1}
C {devices/lab_pin.sym} 1130 1520 0 0 {name=l75 sig_type=std_logic lab=reset_p1}
N 1160 1560 1130 1560 {lab=reset_p2}
C {devices/lab_pin.sym} 1130 1560 0 0 {name=l76 sig_type=std_logic lab=reset_p2}
N 1160 1600 1130 1600 {lab=plate_pulse}
C {devices/lab_pin.sym} 1130 1600 0 0 {name=l77 sig_type=std_logic lab=plate_pulse}
N 1160 1640 1130 1640 {lab=plate_pulse}
C {devices/lab_pin.sym} 1130 1640 0 0 {name=l78 sig_type=std_logic lab=plate_pulse}
N 1160 1680 1130 1680 {lab=plate_pulse}
C {devices/lab_pin.sym} 1130 1680 0 0 {name=l79 sig_type=std_logic lab=plate_pulse}
N 1160 1720 1130 1720 {lab=vss}
C {devices/lab_pin.sym} 1130 1720 0 0 {name=l80 sig_type=std_logic lab=vss}
N 1440 1280 1470 1280 {lab=drain_p}
C {devices/lab_pin.sym} 1470 1280 0 1 {name=l81 sig_type=std_logic lab=drain_p}
C {comparator/trim_bank.sym} 2200 1500 0 0 {name=xbank_n}
N 2060 1280 2030 1280 {lab=select_n1}
C {devices/lab_pin.sym} 2030 1280 0 0 {name=l82 sig_type=std_logic lab=select_n1}
N 2060 1320 2030 1320 {lab=select_n2}
C {devices/lab_pin.sym} 2030 1320 0 0 {name=l83 sig_type=std_logic lab=select_n2}
N 2060 1360 2030 1360 {lab=select_n3}
C {devices/lab_pin.sym} 2030 1360 0 0 {name=l84 sig_type=std_logic lab=select_n3}
N 2060 1400 2030 1400 {lab=select_n4}
C {devices/lab_pin.sym} 2030 1400 0 0 {name=l85 sig_type=std_logic lab=select_n4}
N 2060 1440 2030 1440 {lab=select_n5}
C {devices/lab_pin.sym} 2030 1440 0 0 {name=l86 sig_type=std_logic lab=select_n5}
N 2060 1480 2030 1480 {lab=reset_n0}
C {devices/lab_pin.sym} 2030 1480 0 0 {name=l87 sig_type=std_logic lab=reset_n0}
N 2060 1520 2030 1520 {lab=reset_n1}
C {devices/lab_pin.sym} 2030 1520 0 0 {name=l88 sig_type=std_logic lab=reset_n1}
N 2060 1560 2030 1560 {lab=reset_n2}
C {devices/lab_pin.sym} 2030 1560 0 0 {name=l89 sig_type=std_logic lab=reset_n2}
N 2060 1600 2030 1600 {lab=plate_pulse}
C {devices/lab_pin.sym} 2030 1600 0 0 {name=l90 sig_type=std_logic lab=plate_pulse}
N 2060 1640 2030 1640 {lab=plate_pulse}
C {devices/lab_pin.sym} 2030 1640 0 0 {name=l91 sig_type=std_logic lab=plate_pulse}
N 2060 1680 2030 1680 {lab=plate_pulse}
C {devices/lab_pin.sym} 2030 1680 0 0 {name=l92 sig_type=std_logic lab=plate_pulse}
N 2060 1720 2030 1720 {lab=vss}
C {devices/lab_pin.sym} 2030 1720 0 0 {name=l93 sig_type=std_logic lab=vss}
N 2340 1280 2370 1280 {lab=drain_n}
C {devices/lab_pin.sym} 2370 1280 0 1 {name=l94 sig_type=std_logic lab=drain_n}
