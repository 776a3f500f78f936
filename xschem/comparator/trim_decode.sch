v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Side decode before the banks. select_pK is trim[K] and trim_sign, select_nK is trim[K] and not trim_sign.
The reset gates of bits 0 to 2 are on while their bit is selected or the plate-reset pulse is on.} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=trim[5:0]}
N -200 100 -170 100 {lab=trim[5:0]}
C {devices/lab_pin.sym} -170 100 0 1 {name=l2 sig_type=std_logic lab=trim[5:0]}
C {devices/ipin.sym} -200 140 0 0 {name=p3 lab=trim_sign}
N -200 140 -170 140 {lab=trim_sign}
C {devices/lab_pin.sym} -170 140 0 1 {name=l4 sig_type=std_logic lab=trim_sign}
C {devices/ipin.sym} -200 180 0 0 {name=p5 lab=pulse_bar}
N -200 180 -170 180 {lab=pulse_bar}
C {devices/lab_pin.sym} -170 180 0 1 {name=l6 sig_type=std_logic lab=pulse_bar}
C {devices/iopin.sym} -200 220 0 0 {name=p7 lab=vdd}
N -200 220 -170 220 {lab=vdd}
C {devices/lab_pin.sym} -170 220 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 260 0 0 {name=p9 lab=vss}
N -200 260 -170 260 {lab=vss}
C {devices/lab_pin.sym} -170 260 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/opin.sym} -300 1100 0 0 {name=p11 lab=select_p1}
N -300 1100 -330 1100 {lab=select_p1}
C {devices/lab_pin.sym} -330 1100 0 0 {name=l12 sig_type=std_logic lab=select_p1}
C {devices/opin.sym} -300 1140 0 0 {name=p13 lab=select_p2}
N -300 1140 -330 1140 {lab=select_p2}
C {devices/lab_pin.sym} -330 1140 0 0 {name=l14 sig_type=std_logic lab=select_p2}
C {devices/opin.sym} -300 1180 0 0 {name=p15 lab=select_p3}
N -300 1180 -330 1180 {lab=select_p3}
C {devices/lab_pin.sym} -330 1180 0 0 {name=l16 sig_type=std_logic lab=select_p3}
C {devices/opin.sym} -300 1220 0 0 {name=p17 lab=select_p4}
N -300 1220 -330 1220 {lab=select_p4}
C {devices/lab_pin.sym} -330 1220 0 0 {name=l18 sig_type=std_logic lab=select_p4}
C {devices/opin.sym} -300 1260 0 0 {name=p19 lab=select_p5}
N -300 1260 -330 1260 {lab=select_p5}
C {devices/lab_pin.sym} -330 1260 0 0 {name=l20 sig_type=std_logic lab=select_p5}
C {devices/opin.sym} -300 1300 0 0 {name=p21 lab=select_n1}
N -300 1300 -330 1300 {lab=select_n1}
C {devices/lab_pin.sym} -330 1300 0 0 {name=l22 sig_type=std_logic lab=select_n1}
C {devices/opin.sym} -300 1340 0 0 {name=p23 lab=select_n2}
N -300 1340 -330 1340 {lab=select_n2}
C {devices/lab_pin.sym} -330 1340 0 0 {name=l24 sig_type=std_logic lab=select_n2}
C {devices/opin.sym} -300 1380 0 0 {name=p25 lab=select_n3}
N -300 1380 -330 1380 {lab=select_n3}
C {devices/lab_pin.sym} -330 1380 0 0 {name=l26 sig_type=std_logic lab=select_n3}
C {devices/opin.sym} -300 1420 0 0 {name=p27 lab=select_n4}
N -300 1420 -330 1420 {lab=select_n4}
C {devices/lab_pin.sym} -330 1420 0 0 {name=l28 sig_type=std_logic lab=select_n4}
C {devices/opin.sym} -300 1460 0 0 {name=p29 lab=select_n5}
N -300 1460 -330 1460 {lab=select_n5}
C {devices/lab_pin.sym} -330 1460 0 0 {name=l30 sig_type=std_logic lab=select_n5}
C {devices/opin.sym} -300 1500 0 0 {name=p31 lab=reset_p0}
N -300 1500 -330 1500 {lab=reset_p0}
C {devices/lab_pin.sym} -330 1500 0 0 {name=l32 sig_type=std_logic lab=reset_p0}
C {devices/opin.sym} -300 1540 0 0 {name=p33 lab=reset_p1}
N -300 1540 -330 1540 {lab=reset_p1}
C {devices/lab_pin.sym} -330 1540 0 0 {name=l34 sig_type=std_logic lab=reset_p1}
C {devices/opin.sym} -300 1580 0 0 {name=p35 lab=reset_p2}
N -300 1580 -330 1580 {lab=reset_p2}
C {devices/lab_pin.sym} -330 1580 0 0 {name=l36 sig_type=std_logic lab=reset_p2}
C {devices/opin.sym} -300 1620 0 0 {name=p37 lab=reset_n0}
N -300 1620 -330 1620 {lab=reset_n0}
C {devices/lab_pin.sym} -330 1620 0 0 {name=l38 sig_type=std_logic lab=reset_n0}
C {devices/opin.sym} -300 1660 0 0 {name=p39 lab=reset_n1}
N -300 1660 -330 1660 {lab=reset_n1}
C {devices/lab_pin.sym} -330 1660 0 0 {name=l40 sig_type=std_logic lab=reset_n1}
C {devices/opin.sym} -300 1700 0 0 {name=p41 lab=reset_n2}
N -300 1700 -330 1700 {lab=reset_n2}
C {devices/lab_pin.sym} -330 1700 0 0 {name=l42 sig_type=std_logic lab=reset_n2}
C {comparator/inverter.sym} 200 200 0 0 {name=xsign}
N 60 160 30 160 {lab=trim_sign}
C {devices/lab_pin.sym} 30 160 0 0 {name=l43 sig_type=std_logic lab=trim_sign}
N 60 200 30 200 {lab=vdd}
C {devices/lab_pin.sym} 30 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 60 240 30 240 {lab=vss}
C {devices/lab_pin.sym} 30 240 0 0 {name=l45 sig_type=std_logic lab=vss}
N 340 160 370 160 {lab=sign_bar}
C {devices/lab_pin.sym} 370 160 0 1 {name=l46 sig_type=std_logic lab=sign_bar}
C {comparator/nand2.sym} 200 500 0 0 {name=xselect_p0}
N 60 440 30 440 {lab=trim[0]}
C {devices/lab_pin.sym} 30 440 0 0 {name=l47 sig_type=std_logic lab=trim[0]}
N 60 480 30 480 {lab=trim_sign}
C {devices/lab_pin.sym} 30 480 0 0 {name=l48 sig_type=std_logic lab=trim_sign}
N 60 520 30 520 {lab=vdd}
C {devices/lab_pin.sym} 30 520 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 60 560 30 560 {lab=vss}
C {devices/lab_pin.sym} 30 560 0 0 {name=l50 sig_type=std_logic lab=vss}
N 340 440 370 440 {lab=select_p0_bar}
C {devices/lab_pin.sym} 370 440 0 1 {name=l51 sig_type=std_logic lab=select_p0_bar}
C {comparator/nand2.sym} 1400 500 0 0 {name=xreset_p0}
N 1260 440 1230 440 {lab=select_p0_bar}
C {devices/lab_pin.sym} 1230 440 0 0 {name=l52 sig_type=std_logic lab=select_p0_bar}
N 1260 480 1230 480 {lab=pulse_bar}
C {devices/lab_pin.sym} 1230 480 0 0 {name=l53 sig_type=std_logic lab=pulse_bar}
N 1260 520 1230 520 {lab=vdd}
C {devices/lab_pin.sym} 1230 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
N 1260 560 1230 560 {lab=vss}
C {devices/lab_pin.sym} 1230 560 0 0 {name=l55 sig_type=std_logic lab=vss}
N 1540 440 1570 440 {lab=reset_p0}
C {devices/lab_pin.sym} 1570 440 0 1 {name=l56 sig_type=std_logic lab=reset_p0}
C {comparator/nand2.sym} 200 800 0 0 {name=xselect_p1}
N 60 740 30 740 {lab=trim[1]}
C {devices/lab_pin.sym} 30 740 0 0 {name=l57 sig_type=std_logic lab=trim[1]}
N 60 780 30 780 {lab=trim_sign}
C {devices/lab_pin.sym} 30 780 0 0 {name=l58 sig_type=std_logic lab=trim_sign}
N 60 820 30 820 {lab=vdd}
C {devices/lab_pin.sym} 30 820 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 60 860 30 860 {lab=vss}
C {devices/lab_pin.sym} 30 860 0 0 {name=l60 sig_type=std_logic lab=vss}
N 340 740 370 740 {lab=select_p1_bar}
C {devices/lab_pin.sym} 370 740 0 1 {name=l61 sig_type=std_logic lab=select_p1_bar}
C {comparator/inverter.sym} 800 800 0 0 {name=xselect_buffer_p1}
N 660 760 630 760 {lab=select_p1_bar}
C {devices/lab_pin.sym} 630 760 0 0 {name=l62 sig_type=std_logic lab=select_p1_bar}
N 660 800 630 800 {lab=vdd}
C {devices/lab_pin.sym} 630 800 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 660 840 630 840 {lab=vss}
C {devices/lab_pin.sym} 630 840 0 0 {name=l64 sig_type=std_logic lab=vss}
N 940 760 970 760 {lab=select_p1}
C {devices/lab_pin.sym} 970 760 0 1 {name=l65 sig_type=std_logic lab=select_p1}
C {comparator/nand2.sym} 1400 800 0 0 {name=xreset_p1}
N 1260 740 1230 740 {lab=select_p1_bar}
C {devices/lab_pin.sym} 1230 740 0 0 {name=l66 sig_type=std_logic lab=select_p1_bar}
N 1260 780 1230 780 {lab=pulse_bar}
C {devices/lab_pin.sym} 1230 780 0 0 {name=l67 sig_type=std_logic lab=pulse_bar}
N 1260 820 1230 820 {lab=vdd}
C {devices/lab_pin.sym} 1230 820 0 0 {name=l68 sig_type=std_logic lab=vdd}
N 1260 860 1230 860 {lab=vss}
C {devices/lab_pin.sym} 1230 860 0 0 {name=l69 sig_type=std_logic lab=vss}
N 1540 740 1570 740 {lab=reset_p1}
C {devices/lab_pin.sym} 1570 740 0 1 {name=l70 sig_type=std_logic lab=reset_p1}
C {comparator/nand2.sym} 200 1100 0 0 {name=xselect_p2}
N 60 1040 30 1040 {lab=trim[2]}
C {devices/lab_pin.sym} 30 1040 0 0 {name=l71 sig_type=std_logic lab=trim[2]}
N 60 1080 30 1080 {lab=trim_sign}
C {devices/lab_pin.sym} 30 1080 0 0 {name=l72 sig_type=std_logic lab=trim_sign}
N 60 1120 30 1120 {lab=vdd}
C {devices/lab_pin.sym} 30 1120 0 0 {name=l73 sig_type=std_logic lab=vdd}
N 60 1160 30 1160 {lab=vss}
C {devices/lab_pin.sym} 30 1160 0 0 {name=l74 sig_type=std_logic lab=vss}
N 340 1040 370 1040 {lab=select_p2_bar}
C {devices/lab_pin.sym} 370 1040 0 1 {name=l75 sig_type=std_logic lab=select_p2_bar}
C {comparator/inverter.sym} 800 1100 0 0 {name=xselect_buffer_p2}
N 660 1060 630 1060 {lab=select_p2_bar}
C {devices/lab_pin.sym} 630 1060 0 0 {name=l76 sig_type=std_logic lab=select_p2_bar}
N 660 1100 630 1100 {lab=vdd}
C {devices/lab_pin.sym} 630 1100 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 660 1140 630 1140 {lab=vss}
C {devices/lab_pin.sym} 630 1140 0 0 {name=l78 sig_type=std_logic lab=vss}
N 940 1060 970 1060 {lab=select_p2}
C {devices/lab_pin.sym} 970 1060 0 1 {name=l79 sig_type=std_logic lab=select_p2}
C {comparator/nand2.sym} 1400 1100 0 0 {name=xreset_p2}
N 1260 1040 1230 1040 {lab=select_p2_bar}
C {devices/lab_pin.sym} 1230 1040 0 0 {name=l80 sig_type=std_logic lab=select_p2_bar}
N 1260 1080 1230 1080 {lab=pulse_bar}
C {devices/lab_pin.sym} 1230 1080 0 0 {name=l81 sig_type=std_logic lab=pulse_bar}
N 1260 1120 1230 1120 {lab=vdd}
C {devices/lab_pin.sym} 1230 1120 0 0 {name=l82 sig_type=std_logic lab=vdd}
N 1260 1160 1230 1160 {lab=vss}
C {devices/lab_pin.sym} 1230 1160 0 0 {name=l83 sig_type=std_logic lab=vss}
N 1540 1040 1570 1040 {lab=reset_p2}
C {devices/lab_pin.sym} 1570 1040 0 1 {name=l84 sig_type=std_logic lab=reset_p2}
C {comparator/nand2.sym} 200 1400 0 0 {name=xselect_p3}
N 60 1340 30 1340 {lab=trim[3]}
C {devices/lab_pin.sym} 30 1340 0 0 {name=l85 sig_type=std_logic lab=trim[3]}
N 60 1380 30 1380 {lab=trim_sign}
C {devices/lab_pin.sym} 30 1380 0 0 {name=l86 sig_type=std_logic lab=trim_sign}
N 60 1420 30 1420 {lab=vdd}
C {devices/lab_pin.sym} 30 1420 0 0 {name=l87 sig_type=std_logic lab=vdd}
N 60 1460 30 1460 {lab=vss}
C {devices/lab_pin.sym} 30 1460 0 0 {name=l88 sig_type=std_logic lab=vss}
N 340 1340 370 1340 {lab=select_p3_bar}
C {devices/lab_pin.sym} 370 1340 0 1 {name=l89 sig_type=std_logic lab=select_p3_bar}
C {comparator/inverter.sym} 800 1400 0 0 {name=xselect_buffer_p3}
N 660 1360 630 1360 {lab=select_p3_bar}
C {devices/lab_pin.sym} 630 1360 0 0 {name=l90 sig_type=std_logic lab=select_p3_bar}
N 660 1400 630 1400 {lab=vdd}
C {devices/lab_pin.sym} 630 1400 0 0 {name=l91 sig_type=std_logic lab=vdd}
N 660 1440 630 1440 {lab=vss}
C {devices/lab_pin.sym} 630 1440 0 0 {name=l92 sig_type=std_logic lab=vss}
N 940 1360 970 1360 {lab=select_p3}
C {devices/lab_pin.sym} 970 1360 0 1 {name=l93 sig_type=std_logic lab=select_p3}
C {comparator/nand2.sym} 200 1700 0 0 {name=xselect_p4}
N 60 1640 30 1640 {lab=trim[4]}
C {devices/lab_pin.sym} 30 1640 0 0 {name=l94 sig_type=std_logic lab=trim[4]}
N 60 1680 30 1680 {lab=trim_sign}
C {devices/lab_pin.sym} 30 1680 0 0 {name=l95 sig_type=std_logic lab=trim_sign}
N 60 1720 30 1720 {lab=vdd}
C {devices/lab_pin.sym} 30 1720 0 0 {name=l96 sig_type=std_logic lab=vdd}
N 60 1760 30 1760 {lab=vss}
C {devices/lab_pin.sym} 30 1760 0 0 {name=l97 sig_type=std_logic lab=vss}
N 340 1640 370 1640 {lab=select_p4_bar}
C {devices/lab_pin.sym} 370 1640 0 1 {name=l98 sig_type=std_logic lab=select_p4_bar}
C {comparator/inverter.sym} 800 1700 0 0 {name=xselect_buffer_p4}
N 660 1660 630 1660 {lab=select_p4_bar}
C {devices/lab_pin.sym} 630 1660 0 0 {name=l99 sig_type=std_logic lab=select_p4_bar}
N 660 1700 630 1700 {lab=vdd}
C {devices/lab_pin.sym} 630 1700 0 0 {name=l100 sig_type=std_logic lab=vdd}
N 660 1740 630 1740 {lab=vss}
C {devices/lab_pin.sym} 630 1740 0 0 {name=l101 sig_type=std_logic lab=vss}
N 940 1660 970 1660 {lab=select_p4}
C {devices/lab_pin.sym} 970 1660 0 1 {name=l102 sig_type=std_logic lab=select_p4}
C {comparator/nand2.sym} 200 2000 0 0 {name=xselect_p5}
N 60 1940 30 1940 {lab=trim[5]}
C {devices/lab_pin.sym} 30 1940 0 0 {name=l103 sig_type=std_logic lab=trim[5]}
N 60 1980 30 1980 {lab=trim_sign}
C {devices/lab_pin.sym} 30 1980 0 0 {name=l104 sig_type=std_logic lab=trim_sign}
N 60 2020 30 2020 {lab=vdd}
C {devices/lab_pin.sym} 30 2020 0 0 {name=l105 sig_type=std_logic lab=vdd}
N 60 2060 30 2060 {lab=vss}
C {devices/lab_pin.sym} 30 2060 0 0 {name=l106 sig_type=std_logic lab=vss}
N 340 1940 370 1940 {lab=select_p5_bar}
C {devices/lab_pin.sym} 370 1940 0 1 {name=l107 sig_type=std_logic lab=select_p5_bar}
C {comparator/inverter.sym} 800 2000 0 0 {name=xselect_buffer_p5}
N 660 1960 630 1960 {lab=select_p5_bar}
C {devices/lab_pin.sym} 630 1960 0 0 {name=l108 sig_type=std_logic lab=select_p5_bar}
N 660 2000 630 2000 {lab=vdd}
C {devices/lab_pin.sym} 630 2000 0 0 {name=l109 sig_type=std_logic lab=vdd}
N 660 2040 630 2040 {lab=vss}
C {devices/lab_pin.sym} 630 2040 0 0 {name=l110 sig_type=std_logic lab=vss}
N 940 1960 970 1960 {lab=select_p5}
C {devices/lab_pin.sym} 970 1960 0 1 {name=l111 sig_type=std_logic lab=select_p5}
C {comparator/nand2.sym} 200 2300 0 0 {name=xselect_n0}
N 60 2240 30 2240 {lab=trim[0]}
C {devices/lab_pin.sym} 30 2240 0 0 {name=l112 sig_type=std_logic lab=trim[0]}
N 60 2280 30 2280 {lab=sign_bar}
C {devices/lab_pin.sym} 30 2280 0 0 {name=l113 sig_type=std_logic lab=sign_bar}
N 60 2320 30 2320 {lab=vdd}
C {devices/lab_pin.sym} 30 2320 0 0 {name=l114 sig_type=std_logic lab=vdd}
N 60 2360 30 2360 {lab=vss}
C {devices/lab_pin.sym} 30 2360 0 0 {name=l115 sig_type=std_logic lab=vss}
N 340 2240 370 2240 {lab=select_n0_bar}
C {devices/lab_pin.sym} 370 2240 0 1 {name=l116 sig_type=std_logic lab=select_n0_bar}
C {comparator/nand2.sym} 1400 2300 0 0 {name=xreset_n0}
N 1260 2240 1230 2240 {lab=select_n0_bar}
C {devices/lab_pin.sym} 1230 2240 0 0 {name=l117 sig_type=std_logic lab=select_n0_bar}
N 1260 2280 1230 2280 {lab=pulse_bar}
C {devices/lab_pin.sym} 1230 2280 0 0 {name=l118 sig_type=std_logic lab=pulse_bar}
N 1260 2320 1230 2320 {lab=vdd}
C {devices/lab_pin.sym} 1230 2320 0 0 {name=l119 sig_type=std_logic lab=vdd}
N 1260 2360 1230 2360 {lab=vss}
C {devices/lab_pin.sym} 1230 2360 0 0 {name=l120 sig_type=std_logic lab=vss}
N 1540 2240 1570 2240 {lab=reset_n0}
C {devices/lab_pin.sym} 1570 2240 0 1 {name=l121 sig_type=std_logic lab=reset_n0}
C {comparator/nand2.sym} 200 2600 0 0 {name=xselect_n1}
N 60 2540 30 2540 {lab=trim[1]}
C {devices/lab_pin.sym} 30 2540 0 0 {name=l122 sig_type=std_logic lab=trim[1]}
N 60 2580 30 2580 {lab=sign_bar}
C {devices/lab_pin.sym} 30 2580 0 0 {name=l123 sig_type=std_logic lab=sign_bar}
N 60 2620 30 2620 {lab=vdd}
C {devices/lab_pin.sym} 30 2620 0 0 {name=l124 sig_type=std_logic lab=vdd}
N 60 2660 30 2660 {lab=vss}
C {devices/lab_pin.sym} 30 2660 0 0 {name=l125 sig_type=std_logic lab=vss}
N 340 2540 370 2540 {lab=select_n1_bar}
C {devices/lab_pin.sym} 370 2540 0 1 {name=l126 sig_type=std_logic lab=select_n1_bar}
C {comparator/inverter.sym} 800 2600 0 0 {name=xselect_buffer_n1}
N 660 2560 630 2560 {lab=select_n1_bar}
C {devices/lab_pin.sym} 630 2560 0 0 {name=l127 sig_type=std_logic lab=select_n1_bar}
N 660 2600 630 2600 {lab=vdd}
C {devices/lab_pin.sym} 630 2600 0 0 {name=l128 sig_type=std_logic lab=vdd}
N 660 2640 630 2640 {lab=vss}
C {devices/lab_pin.sym} 630 2640 0 0 {name=l129 sig_type=std_logic lab=vss}
N 940 2560 970 2560 {lab=select_n1}
C {devices/lab_pin.sym} 970 2560 0 1 {name=l130 sig_type=std_logic lab=select_n1}
C {comparator/nand2.sym} 1400 2600 0 0 {name=xreset_n1}
N 1260 2540 1230 2540 {lab=select_n1_bar}
C {devices/lab_pin.sym} 1230 2540 0 0 {name=l131 sig_type=std_logic lab=select_n1_bar}
N 1260 2580 1230 2580 {lab=pulse_bar}
C {devices/lab_pin.sym} 1230 2580 0 0 {name=l132 sig_type=std_logic lab=pulse_bar}
N 1260 2620 1230 2620 {lab=vdd}
C {devices/lab_pin.sym} 1230 2620 0 0 {name=l133 sig_type=std_logic lab=vdd}
N 1260 2660 1230 2660 {lab=vss}
C {devices/lab_pin.sym} 1230 2660 0 0 {name=l134 sig_type=std_logic lab=vss}
N 1540 2540 1570 2540 {lab=reset_n1}
C {devices/lab_pin.sym} 1570 2540 0 1 {name=l135 sig_type=std_logic lab=reset_n1}
C {comparator/nand2.sym} 200 2900 0 0 {name=xselect_n2}
N 60 2840 30 2840 {lab=trim[2]}
C {devices/lab_pin.sym} 30 2840 0 0 {name=l136 sig_type=std_logic lab=trim[2]}
N 60 2880 30 2880 {lab=sign_bar}
C {devices/lab_pin.sym} 30 2880 0 0 {name=l137 sig_type=std_logic lab=sign_bar}
N 60 2920 30 2920 {lab=vdd}
C {devices/lab_pin.sym} 30 2920 0 0 {name=l138 sig_type=std_logic lab=vdd}
N 60 2960 30 2960 {lab=vss}
C {devices/lab_pin.sym} 30 2960 0 0 {name=l139 sig_type=std_logic lab=vss}
N 340 2840 370 2840 {lab=select_n2_bar}
C {devices/lab_pin.sym} 370 2840 0 1 {name=l140 sig_type=std_logic lab=select_n2_bar}
C {comparator/inverter.sym} 800 2900 0 0 {name=xselect_buffer_n2}
N 660 2860 630 2860 {lab=select_n2_bar}
C {devices/lab_pin.sym} 630 2860 0 0 {name=l141 sig_type=std_logic lab=select_n2_bar}
N 660 2900 630 2900 {lab=vdd}
C {devices/lab_pin.sym} 630 2900 0 0 {name=l142 sig_type=std_logic lab=vdd}
N 660 2940 630 2940 {lab=vss}
C {devices/lab_pin.sym} 630 2940 0 0 {name=l143 sig_type=std_logic lab=vss}
N 940 2860 970 2860 {lab=select_n2}
C {devices/lab_pin.sym} 970 2860 0 1 {name=l144 sig_type=std_logic lab=select_n2}
C {comparator/nand2.sym} 1400 2900 0 0 {name=xreset_n2}
N 1260 2840 1230 2840 {lab=select_n2_bar}
C {devices/lab_pin.sym} 1230 2840 0 0 {name=l145 sig_type=std_logic lab=select_n2_bar}
N 1260 2880 1230 2880 {lab=pulse_bar}
C {devices/lab_pin.sym} 1230 2880 0 0 {name=l146 sig_type=std_logic lab=pulse_bar}
N 1260 2920 1230 2920 {lab=vdd}
C {devices/lab_pin.sym} 1230 2920 0 0 {name=l147 sig_type=std_logic lab=vdd}
N 1260 2960 1230 2960 {lab=vss}
C {devices/lab_pin.sym} 1230 2960 0 0 {name=l148 sig_type=std_logic lab=vss}
N 1540 2840 1570 2840 {lab=reset_n2}
C {devices/lab_pin.sym} 1570 2840 0 1 {name=l149 sig_type=std_logic lab=reset_n2}
C {comparator/nand2.sym} 200 3200 0 0 {name=xselect_n3}
N 60 3140 30 3140 {lab=trim[3]}
C {devices/lab_pin.sym} 30 3140 0 0 {name=l150 sig_type=std_logic lab=trim[3]}
N 60 3180 30 3180 {lab=sign_bar}
C {devices/lab_pin.sym} 30 3180 0 0 {name=l151 sig_type=std_logic lab=sign_bar}
N 60 3220 30 3220 {lab=vdd}
C {devices/lab_pin.sym} 30 3220 0 0 {name=l152 sig_type=std_logic lab=vdd}
N 60 3260 30 3260 {lab=vss}
C {devices/lab_pin.sym} 30 3260 0 0 {name=l153 sig_type=std_logic lab=vss}
N 340 3140 370 3140 {lab=select_n3_bar}
C {devices/lab_pin.sym} 370 3140 0 1 {name=l154 sig_type=std_logic lab=select_n3_bar}
C {comparator/inverter.sym} 800 3200 0 0 {name=xselect_buffer_n3}
N 660 3160 630 3160 {lab=select_n3_bar}
C {devices/lab_pin.sym} 630 3160 0 0 {name=l155 sig_type=std_logic lab=select_n3_bar}
N 660 3200 630 3200 {lab=vdd}
C {devices/lab_pin.sym} 630 3200 0 0 {name=l156 sig_type=std_logic lab=vdd}
N 660 3240 630 3240 {lab=vss}
C {devices/lab_pin.sym} 630 3240 0 0 {name=l157 sig_type=std_logic lab=vss}
N 940 3160 970 3160 {lab=select_n3}
C {devices/lab_pin.sym} 970 3160 0 1 {name=l158 sig_type=std_logic lab=select_n3}
C {comparator/nand2.sym} 200 3500 0 0 {name=xselect_n4}
N 60 3440 30 3440 {lab=trim[4]}
C {devices/lab_pin.sym} 30 3440 0 0 {name=l159 sig_type=std_logic lab=trim[4]}
N 60 3480 30 3480 {lab=sign_bar}
C {devices/lab_pin.sym} 30 3480 0 0 {name=l160 sig_type=std_logic lab=sign_bar}
N 60 3520 30 3520 {lab=vdd}
C {devices/lab_pin.sym} 30 3520 0 0 {name=l161 sig_type=std_logic lab=vdd}
N 60 3560 30 3560 {lab=vss}
C {devices/lab_pin.sym} 30 3560 0 0 {name=l162 sig_type=std_logic lab=vss}
N 340 3440 370 3440 {lab=select_n4_bar}
C {devices/lab_pin.sym} 370 3440 0 1 {name=l163 sig_type=std_logic lab=select_n4_bar}
C {comparator/inverter.sym} 800 3500 0 0 {name=xselect_buffer_n4}
N 660 3460 630 3460 {lab=select_n4_bar}
C {devices/lab_pin.sym} 630 3460 0 0 {name=l164 sig_type=std_logic lab=select_n4_bar}
N 660 3500 630 3500 {lab=vdd}
C {devices/lab_pin.sym} 630 3500 0 0 {name=l165 sig_type=std_logic lab=vdd}
N 660 3540 630 3540 {lab=vss}
C {devices/lab_pin.sym} 630 3540 0 0 {name=l166 sig_type=std_logic lab=vss}
N 940 3460 970 3460 {lab=select_n4}
C {devices/lab_pin.sym} 970 3460 0 1 {name=l167 sig_type=std_logic lab=select_n4}
C {comparator/nand2.sym} 200 3800 0 0 {name=xselect_n5}
N 60 3740 30 3740 {lab=trim[5]}
C {devices/lab_pin.sym} 30 3740 0 0 {name=l168 sig_type=std_logic lab=trim[5]}
N 60 3780 30 3780 {lab=sign_bar}
C {devices/lab_pin.sym} 30 3780 0 0 {name=l169 sig_type=std_logic lab=sign_bar}
N 60 3820 30 3820 {lab=vdd}
C {devices/lab_pin.sym} 30 3820 0 0 {name=l170 sig_type=std_logic lab=vdd}
N 60 3860 30 3860 {lab=vss}
C {devices/lab_pin.sym} 30 3860 0 0 {name=l171 sig_type=std_logic lab=vss}
N 340 3740 370 3740 {lab=select_n5_bar}
C {devices/lab_pin.sym} 370 3740 0 1 {name=l172 sig_type=std_logic lab=select_n5_bar}
C {comparator/inverter.sym} 800 3800 0 0 {name=xselect_buffer_n5}
N 660 3760 630 3760 {lab=select_n5_bar}
C {devices/lab_pin.sym} 630 3760 0 0 {name=l173 sig_type=std_logic lab=select_n5_bar}
N 660 3800 630 3800 {lab=vdd}
C {devices/lab_pin.sym} 630 3800 0 0 {name=l174 sig_type=std_logic lab=vdd}
N 660 3840 630 3840 {lab=vss}
C {devices/lab_pin.sym} 630 3840 0 0 {name=l175 sig_type=std_logic lab=vss}
N 940 3760 970 3760 {lab=select_n5}
C {devices/lab_pin.sym} 970 3760 0 1 {name=l176 sig_type=std_logic lab=select_n5}
