v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trial harness of the offset, trim and calib benches. Python drives it through ngspice's standard input one
clock cycle at a time: the input difference and the code are set while the clock is low, and the evaluation
runs until the latch outputs are half the supply apart. Nothing here runs on its own.} 0 -160 0 0 0.4 0.4 {}
C {comparator/comparator.sym} 1600 400 0 0 {name=xdut}
N 1460 280 1430 280 {lab=vdd}
C {devices/lab_pin.sym} 1430 280 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 1460 320 1430 320 {lab=vss}
C {devices/lab_pin.sym} 1430 320 0 0 {name=l2 sig_type=std_logic lab=vss}
N 1460 360 1430 360 {lab=clk}
C {devices/lab_pin.sym} 1430 360 0 0 {name=l3 sig_type=std_logic lab=clk}
N 1460 400 1430 400 {lab=inp}
C {devices/lab_pin.sym} 1430 400 0 0 {name=l4 sig_type=std_logic lab=inp}
N 1460 440 1430 440 {lab=inn}
C {devices/lab_pin.sym} 1430 440 0 0 {name=l5 sig_type=std_logic lab=inn}
N 1460 480 1430 480 {lab=trim[5:0]}
C {devices/lab_pin.sym} 1430 480 0 0 {name=l6 sig_type=std_logic lab=trim[5:0]}
N 1460 520 1430 520 {lab=trim_sign}
C {devices/lab_pin.sym} 1430 520 0 0 {name=l7 sig_type=std_logic lab=trim_sign}
N 1740 280 1770 280 {lab=outp}
C {devices/lab_pin.sym} 1770 280 0 1 {name=l8 sig_type=std_logic lab=outp}
N 1740 320 1770 320 {lab=outn}
C {devices/lab_pin.sym} 1770 320 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/vsource.sym} 100 700 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
N 100 670 100 650 {lab=vdd}
C {devices/lab_pin.sym} 100 650 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 100 730 100 750 {lab=0}
C {devices/lab_pin.sym} 100 750 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 700 0 0 {name=vground value="0" savecurrent=false}
N 260 670 260 650 {lab=vss}
C {devices/lab_pin.sym} 260 650 0 0 {name=l12 sig_type=std_logic lab=vss}
N 260 730 260 750 {lab=0}
C {devices/lab_pin.sym} 260 750 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 700 0 0 {name=vcommon value="\{vdd/2\}" savecurrent=false}
N 420 670 420 650 {lab=common}
C {devices/lab_pin.sym} 420 650 0 0 {name=l14 sig_type=std_logic lab=common}
N 420 730 420 750 {lab=0}
C {devices/lab_pin.sym} 420 750 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 700 0 0 {name=vclockset value="0" savecurrent=false}
N 580 670 580 650 {lab=clockset}
C {devices/lab_pin.sym} 580 650 0 0 {name=l16 sig_type=std_logic lab=clockset}
N 580 730 580 750 {lab=0}
C {devices/lab_pin.sym} 580 750 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 700 0 0 {name=vdifference value="0" savecurrent=false}
N 740 670 740 650 {lab=difference}
C {devices/lab_pin.sym} 740 650 0 0 {name=l18 sig_type=std_logic lab=difference}
N 740 730 740 750 {lab=0}
C {devices/lab_pin.sym} 740 750 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/res.sym} 900 700 0 0 {name=rclock value=1k footprint=1206 device=resistor m=1}
N 900 670 900 650 {lab=clockset}
C {devices/lab_pin.sym} 900 650 0 0 {name=l20 sig_type=std_logic lab=clockset}
N 900 730 900 750 {lab=clockslow}
C {devices/lab_pin.sym} 900 750 0 0 {name=l21 sig_type=std_logic lab=clockslow}
C {devices/capa.sym} 1060 700 0 0 {name=cclock m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 1060 670 1060 650 {lab=clockslow}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l22 sig_type=std_logic lab=clockslow}
N 1060 730 1060 750 {lab=0}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/bsource.sym} 1220 700 0 0 {name=bclock VAR=V FUNC="v(clockslow)" m=1}
N 1220 670 1220 650 {lab=clk}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l24 sig_type=std_logic lab=clk}
N 1220 730 1220 750 {lab=0}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/bsource.sym} 100 900 0 0 {name=binp VAR=V FUNC="v(common)+v(difference)/2" m=1}
N 100 870 100 850 {lab=inp}
C {devices/lab_pin.sym} 100 850 0 0 {name=l26 sig_type=std_logic lab=inp}
N 100 930 100 950 {lab=0}
C {devices/lab_pin.sym} 100 950 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/bsource.sym} 260 900 0 0 {name=binn VAR=V FUNC="v(common)-v(difference)/2" m=1}
N 260 870 260 850 {lab=inn}
C {devices/lab_pin.sym} 260 850 0 0 {name=l28 sig_type=std_logic lab=inn}
N 260 930 260 950 {lab=0}
C {devices/lab_pin.sym} 260 950 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/bsource.sym} 420 900 0 0 {name=bapart VAR=V FUNC="abs(v(xdut.xp)-v(xdut.xn))" m=1}
N 420 870 420 850 {lab=apart}
C {devices/lab_pin.sym} 420 850 0 0 {name=l30 sig_type=std_logic lab=apart}
N 420 930 420 950 {lab=0}
C {devices/lab_pin.sym} 420 950 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 900 0 0 {name=vtrim5 value="0" savecurrent=false}
N 580 870 580 850 {lab=trim[5]}
C {devices/lab_pin.sym} 580 850 0 0 {name=l32 sig_type=std_logic lab=trim[5]}
N 580 930 580 950 {lab=0}
C {devices/lab_pin.sym} 580 950 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 900 0 0 {name=vtrim4 value="0" savecurrent=false}
N 740 870 740 850 {lab=trim[4]}
C {devices/lab_pin.sym} 740 850 0 0 {name=l34 sig_type=std_logic lab=trim[4]}
N 740 930 740 950 {lab=0}
C {devices/lab_pin.sym} 740 950 0 0 {name=l35 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 900 0 0 {name=vtrim3 value="0" savecurrent=false}
N 900 870 900 850 {lab=trim[3]}
C {devices/lab_pin.sym} 900 850 0 0 {name=l36 sig_type=std_logic lab=trim[3]}
N 900 930 900 950 {lab=0}
C {devices/lab_pin.sym} 900 950 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 900 0 0 {name=vtrim2 value="0" savecurrent=false}
N 1060 870 1060 850 {lab=trim[2]}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l38 sig_type=std_logic lab=trim[2]}
N 1060 930 1060 950 {lab=0}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 900 0 0 {name=vtrim1 value="0" savecurrent=false}
N 1220 870 1220 850 {lab=trim[1]}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l40 sig_type=std_logic lab=trim[1]}
N 1220 930 1220 950 {lab=0}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l41 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1380 900 0 0 {name=vtrim0 value="0" savecurrent=false}
N 1380 870 1380 850 {lab=trim[0]}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l42 sig_type=std_logic lab=trim[0]}
N 1380 930 1380 950 {lab=0}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 1100 0 0 {name=vsign value="0" savecurrent=false}
N 100 1070 100 1050 {lab=trim_sign}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l44 sig_type=std_logic lab=trim_sign}
N 100 1130 100 1150 {lab=0}
C {devices/lab_pin.sym} 100 1150 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/capa.sym} 260 1100 0 0 {name=cload_p m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 260 1070 260 1050 {lab=outp}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l46 sig_type=std_logic lab=outp}
N 260 1130 260 1150 {lab=0}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/capa.sym} 420 1100 0 0 {name=cload_n m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 420 1070 420 1050 {lab=outn}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l48 sig_type=std_logic lab=outn}
N 420 1130 420 1150 {lab=0}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l49 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 0 1300 0 0 {name=control only_toplevel=true value=".control
set num_threads=1
save apart xdut.xp xdut.xn
.endc
"}
