v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tau bench. Small-signal runs of the latch and of the stacked pair held at their metastable points give C/gm,
the trip point is bisected at trim code zero after a full-scale cycle of each sign, and the decision time is
swept over overdrives from 10 uV to 10 mV beyond it. The fit, its ratio to C/gm and p_err follow in katrim.tau.} 0 -160 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 580 700 0 0 {name=vclock value="pwl(0 0 0.975n 0 1.025n \{vdd\} 1.975n \{vdd\} 2.025n 0 2.975n 0 3.025n \{vdd\} 20n \{vdd\})" savecurrent=false}
N 580 670 580 650 {lab=clock_wave}
C {devices/lab_pin.sym} 580 650 0 0 {name=l16 sig_type=std_logic lab=clock_wave}
N 580 730 580 750 {lab=0}
C {devices/lab_pin.sym} 580 750 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 700 0 0 {name=vlift value="0" savecurrent=false}
N 740 670 740 650 {lab=clk}
C {devices/lab_pin.sym} 740 650 0 0 {name=l18 sig_type=std_logic lab=clk}
N 740 730 740 750 {lab=clock_wave}
C {devices/lab_pin.sym} 740 750 0 0 {name=l19 sig_type=std_logic lab=clock_wave}
C {devices/vsource.sym} 900 700 0 0 {name=vtrip value="0" savecurrent=false}
N 900 670 900 650 {lab=trip}
C {devices/lab_pin.sym} 900 650 0 0 {name=l20 sig_type=std_logic lab=trip}
N 900 730 900 750 {lab=0}
C {devices/lab_pin.sym} 900 750 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 700 0 0 {name=vbefore value="0" savecurrent=false}
N 1060 670 1060 650 {lab=before}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l22 sig_type=std_logic lab=before}
N 1060 730 1060 750 {lab=0}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 700 0 0 {name=vafter value="0" savecurrent=false}
N 1220 670 1220 650 {lab=after}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l24 sig_type=std_logic lab=after}
N 1220 730 1220 750 {lab=0}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 900 0 0 {name=vblend value="pwl(0 0 2n 0 2.05n 1)" savecurrent=false}
N 100 870 100 850 {lab=blend}
C {devices/lab_pin.sym} 100 850 0 0 {name=l26 sig_type=std_logic lab=blend}
N 100 930 100 950 {lab=0}
C {devices/lab_pin.sym} 100 950 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 900 0 0 {name=vtrim5 value="0" savecurrent=false}
N 260 870 260 850 {lab=trim[5]}
C {devices/lab_pin.sym} 260 850 0 0 {name=l28 sig_type=std_logic lab=trim[5]}
N 260 930 260 950 {lab=0}
C {devices/lab_pin.sym} 260 950 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 900 0 0 {name=vtrim4 value="0" savecurrent=false}
N 420 870 420 850 {lab=trim[4]}
C {devices/lab_pin.sym} 420 850 0 0 {name=l30 sig_type=std_logic lab=trim[4]}
N 420 930 420 950 {lab=0}
C {devices/lab_pin.sym} 420 950 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 900 0 0 {name=vtrim3 value="0" savecurrent=false}
N 580 870 580 850 {lab=trim[3]}
C {devices/lab_pin.sym} 580 850 0 0 {name=l32 sig_type=std_logic lab=trim[3]}
N 580 930 580 950 {lab=0}
C {devices/lab_pin.sym} 580 950 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 900 0 0 {name=vtrim2 value="0" savecurrent=false}
N 740 870 740 850 {lab=trim[2]}
C {devices/lab_pin.sym} 740 850 0 0 {name=l34 sig_type=std_logic lab=trim[2]}
N 740 930 740 950 {lab=0}
C {devices/lab_pin.sym} 740 950 0 0 {name=l35 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 900 0 0 {name=vtrim1 value="0" savecurrent=false}
N 900 870 900 850 {lab=trim[1]}
C {devices/lab_pin.sym} 900 850 0 0 {name=l36 sig_type=std_logic lab=trim[1]}
N 900 930 900 950 {lab=0}
C {devices/lab_pin.sym} 900 950 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 900 0 0 {name=vtrim0 value="0" savecurrent=false}
N 1060 870 1060 850 {lab=trim[0]}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l38 sig_type=std_logic lab=trim[0]}
N 1060 930 1060 950 {lab=0}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 900 0 0 {name=vsign value="0" savecurrent=false}
N 1220 870 1220 850 {lab=trim_sign}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l40 sig_type=std_logic lab=trim_sign}
N 1220 930 1220 950 {lab=0}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l41 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 1100 0 0 {name=vhold value="0" savecurrent=false}
N 100 1070 100 1050 {lab=hold}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l42 sig_type=std_logic lab=hold}
N 100 1130 100 1150 {lab=0}
C {devices/lab_pin.sym} 100 1150 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 1100 0 0 {name=vfeed value="\{vdd-0.3\}" savecurrent=false}
N 260 1070 260 1050 {lab=feed}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l44 sig_type=std_logic lab=feed}
N 260 1130 260 1150 {lab=0}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/bsource.sym} 420 1100 0 0 {name=binp VAR=V FUNC="v(common)+(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2" m=1}
N 420 1070 420 1050 {lab=inp}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l46 sig_type=std_logic lab=inp}
N 420 1130 420 1150 {lab=0}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/bsource.sym} 580 1100 0 0 {name=binn VAR=V FUNC="v(common)-(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2" m=1}
N 580 1070 580 1050 {lab=inn}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l48 sig_type=std_logic lab=inn}
N 580 1130 580 1150 {lab=0}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l49 sig_type=std_logic lab=0}
C {devices/capa.sym} 100 1300 0 0 {name=cload_p m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 100 1270 100 1250 {lab=outp}
C {devices/lab_pin.sym} 100 1250 0 0 {name=l50 sig_type=std_logic lab=outp}
N 100 1330 100 1350 {lab=0}
C {devices/lab_pin.sym} 100 1350 0 0 {name=l51 sig_type=std_logic lab=0}
C {devices/capa.sym} 260 1300 0 0 {name=cload_n m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 260 1270 260 1250 {lab=outn}
C {devices/lab_pin.sym} 260 1250 0 0 {name=l52 sig_type=std_logic lab=outn}
N 260 1330 260 1350 {lab=0}
C {devices/lab_pin.sym} 260 1350 0 0 {name=l53 sig_type=std_logic lab=0}
C {devices/res.sym} 420 1300 0 0 {name=rhold_p m=1 value=1e12 footprint=1206 device=resistor}
N 420 1270 420 1250 {lab=xdut.dp}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l54 sig_type=std_logic lab=xdut.dp}
N 420 1330 420 1350 {lab=hold}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l55 sig_type=std_logic lab=hold}
C {devices/res.sym} 580 1300 0 0 {name=rhold_n m=1 value=1e12 footprint=1206 device=resistor}
N 580 1270 580 1250 {lab=xdut.dn}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l56 sig_type=std_logic lab=xdut.dn}
N 580 1330 580 1350 {lab=hold}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l57 sig_type=std_logic lab=hold}
C {devices/res.sym} 740 1300 0 0 {name=rfeed_p m=1 value=1e12 footprint=1206 device=resistor}
N 740 1270 740 1250 {lab=xdut.dp}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l58 sig_type=std_logic lab=xdut.dp}
N 740 1330 740 1350 {lab=feed_p}
C {devices/lab_pin.sym} 740 1350 0 0 {name=l59 sig_type=std_logic lab=feed_p}
C {devices/res.sym} 900 1300 0 0 {name=rfeed_n m=1 value=1e12 footprint=1206 device=resistor}
N 900 1270 900 1250 {lab=xdut.dn}
C {devices/lab_pin.sym} 900 1250 0 0 {name=l60 sig_type=std_logic lab=xdut.dn}
N 900 1330 900 1350 {lab=feed_n}
C {devices/lab_pin.sym} 900 1350 0 0 {name=l61 sig_type=std_logic lab=feed_n}
C {devices/ind.sym} 1060 1300 0 0 {name=lfeed_p m=1 value=1u footprint=1206 device=inductor}
N 1060 1270 1060 1250 {lab=feed_p}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l62 sig_type=std_logic lab=feed_p}
N 1060 1330 1060 1350 {lab=feed}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l63 sig_type=std_logic lab=feed}
C {devices/ind.sym} 1220 1300 0 0 {name=lfeed_n m=1 value=1u footprint=1206 device=inductor}
N 1220 1270 1220 1250 {lab=feed_n}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l64 sig_type=std_logic lab=feed_n}
N 1220 1330 1220 1350 {lab=feed}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l65 sig_type=std_logic lab=feed}
C {devices/res.sym} 100 1500 0 0 {name=rground_p m=1 value=1e12 footprint=1206 device=resistor}
N 100 1470 100 1450 {lab=xdut.drain_p}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l66 sig_type=std_logic lab=xdut.drain_p}
N 100 1530 100 1550 {lab=ground_p}
C {devices/lab_pin.sym} 100 1550 0 0 {name=l67 sig_type=std_logic lab=ground_p}
C {devices/res.sym} 260 1500 0 0 {name=rground_n m=1 value=1e12 footprint=1206 device=resistor}
N 260 1470 260 1450 {lab=xdut.drain_n}
C {devices/lab_pin.sym} 260 1450 0 0 {name=l68 sig_type=std_logic lab=xdut.drain_n}
N 260 1530 260 1550 {lab=ground_n}
C {devices/lab_pin.sym} 260 1550 0 0 {name=l69 sig_type=std_logic lab=ground_n}
C {devices/capa.sym} 420 1500 0 0 {name=cground_p m=1 value=1u footprint=1206 device="ceramic capacitor"}
N 420 1470 420 1450 {lab=ground_p}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l70 sig_type=std_logic lab=ground_p}
N 420 1530 420 1550 {lab=0}
C {devices/lab_pin.sym} 420 1550 0 0 {name=l71 sig_type=std_logic lab=0}
C {devices/capa.sym} 580 1500 0 0 {name=cground_n m=1 value=1u footprint=1206 device="ceramic capacitor"}
N 580 1470 580 1450 {lab=ground_n}
C {devices/lab_pin.sym} 580 1450 0 0 {name=l72 sig_type=std_logic lab=ground_n}
N 580 1530 580 1550 {lab=0}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l73 sig_type=std_logic lab=0}
C {devices/isource.sym} 740 1500 0 0 {name=iinject_p value="dc 0 ac 0"}
N 740 1470 740 1450 {lab=0}
C {devices/lab_pin.sym} 740 1450 0 0 {name=l74 sig_type=std_logic lab=0}
N 740 1530 740 1550 {lab=xdut.xp}
C {devices/lab_pin.sym} 740 1550 0 0 {name=l75 sig_type=std_logic lab=xdut.xp}
C {devices/isource.sym} 900 1500 0 0 {name=iinject_n value="dc 0 ac 0 180"}
N 900 1470 900 1450 {lab=0}
C {devices/lab_pin.sym} 900 1450 0 0 {name=l76 sig_type=std_logic lab=0}
N 900 1530 900 1550 {lab=xdut.xn}
C {devices/lab_pin.sym} 900 1550 0 0 {name=l77 sig_type=std_logic lab=xdut.xn}
C {devices/isource.sym} 1060 1500 0 0 {name=iinject_dp value="dc 0 ac 0"}
N 1060 1470 1060 1450 {lab=0}
C {devices/lab_pin.sym} 1060 1450 0 0 {name=l78 sig_type=std_logic lab=0}
N 1060 1530 1060 1550 {lab=xdut.dp}
C {devices/lab_pin.sym} 1060 1550 0 0 {name=l79 sig_type=std_logic lab=xdut.dp}
C {devices/isource.sym} 1220 1500 0 0 {name=iinject_dn value="dc 0 ac 0 180"}
N 1220 1470 1220 1450 {lab=0}
C {devices/lab_pin.sym} 1220 1450 0 0 {name=l80 sig_type=std_logic lab=0}
N 1220 1530 1220 1550 {lab=xdut.dn}
C {devices/lab_pin.sym} 1220 1550 0 0 {name=l81 sig_type=std_logic lab=xdut.dn}
C {devices/code_shown.sym} 0 1800 0 0 {name=control only_toplevel=true value=".nodeset v(xdut.xp)=\{vdd/2\} v(xdut.xn)=\{vdd/2\}
.csparam supply=\{vdd\}
.control
set num_threads=1

* search and sweep settings
let span = 0.08
let steps = 20
let confirm = 1e-3
let nudge = 1e-6
let full_scale = 0.2
let half = supply / 2
let short_read = 5.98e-9
let long_read = 8.98e-9
let points = 12
let least_overdrive = 1e-5
let decades = 3
let test_frequency = 100e6

let decision = 0
let middle = 0
let before = 0
let overdrive = 0
let magnitude = 0
let sense = 0
let index = 0
let output_end = 0
let clock_edge = 0
let outp_cross = 0
let outn_cross = 0
let trips = 0 * vector(2)

* The small-signal runs hold the clock high. The latch run holds dp and dn at ground through rhold, so both latch
* tails are fully on, and injects a differential current at xp and xn. The stacked pair's run feeds dp and dn from
* vfeed through inductors that are open at the test frequency, and grounds the input drains there through
* cground. Half the differential admittance is -gm + jwC, and only node voltages are read.
alter vlift dc = supply
alter rhold_p = 1e-3
alter rhold_n = 1e-3
alter iinject_p acmag = 1
alter iinject_n acmag = 1
op
let latch_level_mv = 1e3 * (v(xdut.xp) + v(xdut.xn)) / 2
let latch_imbalance_mv = 1e3 * (v(xdut.xp) - v(xdut.xn))
echo \\"latch_level_mv = $&latch_level_mv\\"
echo \\"latch_imbalance_mv = $&latch_imbalance_mv\\"
ac lin 1 $&test_frequency $&test_frequency
let latch_admittance = 2 / (v(xdut.xp) - v(xdut.xn))
let latch_gm_us = -1e6 * real(latch_admittance)
let latch_c_ff = 1e15 * imag(latch_admittance) / (2 * pi * test_frequency)
let latch_cg_ps = 1e3 * latch_c_ff / latch_gm_us
echo \\"latch_gm_us = $&latch_gm_us\\"
echo \\"latch_c_ff = $&latch_c_ff\\"
echo \\"latch_cg_ps = $&latch_cg_ps\\"
destroy all
alter rhold_p = 1e12
alter rhold_n = 1e12
alter iinject_p acmag = 0
alter iinject_n acmag = 0

alter rfeed_p = 1e-3
alter rfeed_n = 1e-3
alter lfeed_p = 1e6
alter lfeed_n = 1e6
alter rground_p = 1e-3
alter rground_n = 1e-3
alter iinject_dp acmag = 1
alter iinject_dn acmag = 1
op
let stacked_level_mv = 1e3 * (v(xdut.dp) + v(xdut.dn)) / 2
let stacked_drain_mv = 1e3 * (v(xdut.drain_p) + v(xdut.drain_n)) / 2
echo \\"stacked_level_mv = $&stacked_level_mv\\"
echo \\"stacked_drain_mv = $&stacked_drain_mv\\"
ac lin 1 $&test_frequency $&test_frequency
let stacked_admittance = 2 / (v(xdut.dp) - v(xdut.dn))
let stacked_gm_us = -1e6 * real(stacked_admittance)
let stacked_c_ff = 1e15 * imag(stacked_admittance) / (2 * pi * test_frequency)
let stacked_cg_ps = 1e3 * stacked_c_ff / stacked_gm_us
echo \\"stacked_gm_us = $&stacked_gm_us\\"
echo \\"stacked_c_ff = $&stacked_c_ff\\"
echo \\"stacked_cg_ps = $&stacked_cg_ps\\"
destroy all
alter vlift dc = 0
alter rfeed_p = 1e12
alter rfeed_n = 1e12
alter lfeed_p = 1u
alter lfeed_n = 1u
alter rground_p = 1e12
alter rground_n = 1e12
alter iinject_dp acmag = 0
alter iinject_dn acmag = 0

* Each sense has its own trip point, bisected with the first cycle of every trial at full scale of the other sign,
* as in its sweep, so that the memory of that cycle is part of the trip point and not of the overdrive.
let side = 0
while side < 2
  let before = full_scale
  if side eq 0
    let before = -full_scale
  end
  let low = -0.9 * span
  let high = span
  let phase = 0
  let last = steps + 4
  while phase < last
    let middle = (low + high) / 2
    if phase eq 0
      let middle = low
    end
    if phase eq 1
      let middle = high
    end
    if phase eq steps + 2
      let middle = (low + high) / 2 - confirm
    end
    if phase eq steps + 3
      let middle = (low + high) / 2 + confirm
    end
    alter vbefore dc = before
    alter vafter dc = middle

    * A trial is read once the latch outputs are more than half the supply apart. One that has not resolved
    * after 3 ns runs again with a 6 ns evaluation, then once more 1 uV higher, and then stops the run.
    let decision = 0
    tran 20p 6n
    let latch_difference = v(xdut.xp) - v(xdut.xn)
    meas tran latch_read find latch_difference at=$&short_read
    let decision = latch_read
    destroy
    if abs(decision) < half
      tran 20p 9n
      let latch_difference = v(xdut.xp) - v(xdut.xn)
      meas tran latch_read find latch_difference at=$&long_read
      let decision = latch_read
      destroy
    end
    if abs(decision) < half
      let middle = middle + nudge
      alter vafter dc = middle
      tran 20p 9n
      let latch_difference = v(xdut.xp) - v(xdut.xn)
      meas tran latch_read find latch_difference at=$&long_read
      let decision = latch_read
      destroy
    end
    if abs(decision) < half
      echo \\"error: trial at $&middle V did not resolve, latch outputs $&decision V apart\\"
      quit 3
    end

    if phase eq 0
      if decision > 0
        echo \\"error: decides high at the search's lower end, $&middle V: the transfer does not switch in the search or is not monotonic\\"
        quit 3
      end
    end
    if phase eq 1
      if decision < 0
        echo \\"error: decides low at the search's upper end, $&middle V: the transfer does not switch in the search or is not monotonic\\"
        quit 3
      end
    end
    if phase ge 2
      if phase lt steps + 2
        if decision > 0
          let high = middle
        else
          let low = middle
        end
      end
    end
    if phase eq steps + 2
      if decision > 0
        echo \\"error: decides high $&confirm V below the trip point: the transfer is not monotonic\\"
        quit 3
      end
    end
    if phase eq steps + 3
      if decision < 0
        echo \\"error: decides low $&confirm V above the trip point: the transfer is not monotonic\\"
        quit 3
      end
    end
    let phase = phase + 1
  end
  let trips[side] = (low + high) / 2
  let side = side + 1
end
let trip_positive_uv = 1e6 * trips[0]
let trip_negative_uv = 1e6 * trips[1]
let trip_width_uv = 1e6 * (high - low)
echo \\"trip_positive_uv = $&trip_positive_uv\\"
echo \\"trip_negative_uv = $&trip_negative_uv\\"
echo \\"trip_width_uv = $&trip_width_uv\\"

* Each point is a full-scale cycle of the other sign and then the overdrive beyond its sense's trip point. The
* deck prints the clock edge and both outputs' last crossings, and katrim.tau takes the later one. A point whose
* outputs have not parted with its sense after 3 ns runs again with 8 ns.
let side = 0
while side < 2
  let sense = 1
  let before = -full_scale
  if side eq 1
    let sense = -1
    let before = full_scale
  end
  let index = 0
  while index < points
    let magnitude = least_overdrive * 10 ^ (decades * index / (points - 1))
    let overdrive = trips[side] + sense * magnitude
    alter vbefore dc = before
    alter vafter dc = overdrive
    let read = short_read
    tran 10p 6n
    let output_difference = v(outp) - v(outn)
    meas tran output_read find output_difference at=$&read
    let output_end = output_read
    if sense * output_end < half
      destroy
      let read = long_read + 2e-9
      tran 10p 11n
      let output_difference = v(outp) - v(outn)
      meas tran output_read find output_difference at=$&read
      let output_end = output_read
    end
    if sense * output_end < half
      echo \\"error: the outputs did not part with the sense of $&magnitude V of overdrive within 8 ns\\"
      quit 3
    end
    meas tran clock_read when v(clk)=$&half rise=2
    meas tran outp_read when v(outp)=$&half cross=last
    meas tran outn_read when v(outn)=$&half cross=last
    let clock_edge = 1e12 * clock_read
    let outp_cross = 1e12 * outp_read
    let outn_cross = 1e12 * outn_read
    let overdrive_uv = 1e6 * magnitude
    if side eq 0
      echo \\"positive_overdrive_uv_$&index = $&overdrive_uv\\"
      echo \\"positive_edge_ps_$&index = $&clock_edge\\"
      echo \\"positive_outp_ps_$&index = $&outp_cross\\"
      echo \\"positive_outn_ps_$&index = $&outn_cross\\"
    else
      echo \\"negative_overdrive_uv_$&index = $&overdrive_uv\\"
      echo \\"negative_edge_ps_$&index = $&clock_edge\\"
      echo \\"negative_outp_ps_$&index = $&outp_cross\\"
      echo \\"negative_outn_ps_$&index = $&outn_cross\\"
    end
    destroy
    let index = index + 1
  end
  let side = side + 1
end
echo \\"points = $&points\\"
.endc
"}
