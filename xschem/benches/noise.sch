v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Noise bench. The trip point is bisected at trim code zero without noise, the preamp's input-referred density is
taken from a noise analysis of a second preamp held at mid-integration, and trnoise sources sized from it drive
the comparator at six levels about the trip point. The probit fit of the decisions follows in katrim.noise.} 0 -160 0 0 0.4 0.4 {}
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
C {comparator/preamp.sym} 2300 400 0 0 {name=xstatic}
N 2160 300 2130 300 {lab=static_inp}
C {devices/lab_pin.sym} 2130 300 0 0 {name=l10 sig_type=std_logic lab=static_inp}
N 2160 340 2130 340 {lab=static_inn}
C {devices/lab_pin.sym} 2130 340 0 0 {name=l11 sig_type=std_logic lab=static_inn}
N 2160 380 2130 380 {lab=static_clock_bar}
C {devices/lab_pin.sym} 2130 380 0 0 {name=l12 sig_type=std_logic lab=static_clock_bar}
N 2160 420 2130 420 {lab=static_clock}
C {devices/lab_pin.sym} 2130 420 0 0 {name=l13 sig_type=std_logic lab=static_clock}
N 2160 460 2130 460 {lab=vdd}
C {devices/lab_pin.sym} 2130 460 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 2160 500 2130 500 {lab=vss}
C {devices/lab_pin.sym} 2130 500 0 0 {name=l15 sig_type=std_logic lab=vss}
N 2440 300 2470 300 {lab=static_drain_p}
C {devices/lab_pin.sym} 2470 300 0 1 {name=l16 sig_type=std_logic lab=static_drain_p}
N 2440 340 2470 340 {lab=static_drain_n}
C {devices/lab_pin.sym} 2470 340 0 1 {name=l17 sig_type=std_logic lab=static_drain_n}
N 2440 380 2470 380 {lab=static_dp}
C {devices/lab_pin.sym} 2470 380 0 1 {name=l18 sig_type=std_logic lab=static_dp}
N 2440 420 2470 420 {lab=static_dn}
C {devices/lab_pin.sym} 2470 420 0 1 {name=l19 sig_type=std_logic lab=static_dn}
C {devices/vsource.sym} 100 700 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
N 100 670 100 650 {lab=vdd}
C {devices/lab_pin.sym} 100 650 0 0 {name=l20 sig_type=std_logic lab=vdd}
N 100 730 100 750 {lab=0}
C {devices/lab_pin.sym} 100 750 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 700 0 0 {name=vground value="0" savecurrent=false}
N 260 670 260 650 {lab=vss}
C {devices/lab_pin.sym} 260 650 0 0 {name=l22 sig_type=std_logic lab=vss}
N 260 730 260 750 {lab=0}
C {devices/lab_pin.sym} 260 750 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 700 0 0 {name=vcommon value="\{vdd/2\}" savecurrent=false}
N 420 670 420 650 {lab=common}
C {devices/lab_pin.sym} 420 650 0 0 {name=l24 sig_type=std_logic lab=common}
N 420 730 420 750 {lab=0}
C {devices/lab_pin.sym} 420 750 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 700 0 0 {name=vtrial_clock value="pwl(0 0 0.975n 0 1.025n \{vdd\} 1.975n \{vdd\} 2.025n 0 2.975n 0 3.025n \{vdd\} 9.975n \{vdd\})" savecurrent=false}
N 580 670 580 650 {lab=trial_clock}
C {devices/lab_pin.sym} 580 650 0 0 {name=l26 sig_type=std_logic lab=trial_clock}
N 580 730 580 750 {lab=0}
C {devices/lab_pin.sym} 580 750 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 700 0 0 {name=vperiodic_clock value="pulse(0 \{vdd\} 0.975n 50p 50p 0.95n 2n)" savecurrent=false}
N 740 670 740 650 {lab=periodic_clock}
C {devices/lab_pin.sym} 740 650 0 0 {name=l28 sig_type=std_logic lab=periodic_clock}
N 740 730 740 750 {lab=0}
C {devices/lab_pin.sym} 740 750 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 700 0 0 {name=vselect value="0" savecurrent=false}
N 900 670 900 650 {lab=select}
C {devices/lab_pin.sym} 900 650 0 0 {name=l30 sig_type=std_logic lab=select}
N 900 730 900 750 {lab=0}
C {devices/lab_pin.sym} 900 750 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 700 0 0 {name=vdifference value="0" savecurrent=false}
N 1060 670 1060 650 {lab=difference}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l32 sig_type=std_logic lab=difference}
N 1060 730 1060 750 {lab=0}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 900 0 0 {name=vnoise_p value="dc 0 trnoise(0 0 0 0)" savecurrent=false}
N 100 870 100 850 {lab=inp}
C {devices/lab_pin.sym} 100 850 0 0 {name=l34 sig_type=std_logic lab=inp}
N 100 930 100 950 {lab=clean_p}
C {devices/lab_pin.sym} 100 950 0 0 {name=l35 sig_type=std_logic lab=clean_p}
C {devices/vsource.sym} 260 900 0 0 {name=vnoise_n value="dc 0 trnoise(0 0 0 0)" savecurrent=false}
N 260 870 260 850 {lab=inn}
C {devices/lab_pin.sym} 260 850 0 0 {name=l36 sig_type=std_logic lab=inn}
N 260 930 260 950 {lab=clean_n}
C {devices/lab_pin.sym} 260 950 0 0 {name=l37 sig_type=std_logic lab=clean_n}
C {devices/vsource.sym} 420 900 0 0 {name=vtrim5 value="0" savecurrent=false}
N 420 870 420 850 {lab=trim[5]}
C {devices/lab_pin.sym} 420 850 0 0 {name=l38 sig_type=std_logic lab=trim[5]}
N 420 930 420 950 {lab=0}
C {devices/lab_pin.sym} 420 950 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 900 0 0 {name=vtrim4 value="0" savecurrent=false}
N 580 870 580 850 {lab=trim[4]}
C {devices/lab_pin.sym} 580 850 0 0 {name=l40 sig_type=std_logic lab=trim[4]}
N 580 930 580 950 {lab=0}
C {devices/lab_pin.sym} 580 950 0 0 {name=l41 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 900 0 0 {name=vtrim3 value="0" savecurrent=false}
N 740 870 740 850 {lab=trim[3]}
C {devices/lab_pin.sym} 740 850 0 0 {name=l42 sig_type=std_logic lab=trim[3]}
N 740 930 740 950 {lab=0}
C {devices/lab_pin.sym} 740 950 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 900 0 0 {name=vtrim2 value="0" savecurrent=false}
N 900 870 900 850 {lab=trim[2]}
C {devices/lab_pin.sym} 900 850 0 0 {name=l44 sig_type=std_logic lab=trim[2]}
N 900 930 900 950 {lab=0}
C {devices/lab_pin.sym} 900 950 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 900 0 0 {name=vtrim1 value="0" savecurrent=false}
N 1060 870 1060 850 {lab=trim[1]}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l46 sig_type=std_logic lab=trim[1]}
N 1060 930 1060 950 {lab=0}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 900 0 0 {name=vtrim0 value="0" savecurrent=false}
N 1220 870 1220 850 {lab=trim[0]}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l48 sig_type=std_logic lab=trim[0]}
N 1220 930 1220 950 {lab=0}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l49 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 1100 0 0 {name=vsign value="0" savecurrent=false}
N 100 1070 100 1050 {lab=trim_sign}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l50 sig_type=std_logic lab=trim_sign}
N 100 1130 100 1150 {lab=0}
C {devices/lab_pin.sym} 100 1150 0 0 {name=l51 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 1100 0 0 {name=vstatic_clock value="\{vdd\}" savecurrent=false}
N 260 1070 260 1050 {lab=static_clock}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l52 sig_type=std_logic lab=static_clock}
N 260 1130 260 1150 {lab=0}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l53 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 1100 0 0 {name=vstatic_clock_bar value="0" savecurrent=false}
N 420 1070 420 1050 {lab=static_clock_bar}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l54 sig_type=std_logic lab=static_clock_bar}
N 420 1130 420 1150 {lab=0}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l55 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 1100 0 0 {name=vstatic value="dc 0 ac 1" savecurrent=false}
N 580 1070 580 1050 {lab=static_difference}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l56 sig_type=std_logic lab=static_difference}
N 580 1130 580 1150 {lab=0}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l57 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 1100 0 0 {name=vhold_p value="\{vdd\}" savecurrent=false}
N 740 1070 740 1050 {lab=hold_p}
C {devices/lab_pin.sym} 740 1050 0 0 {name=l58 sig_type=std_logic lab=hold_p}
N 740 1130 740 1150 {lab=0}
C {devices/lab_pin.sym} 740 1150 0 0 {name=l59 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 1100 0 0 {name=vhold_n value="\{vdd\}" savecurrent=false}
N 900 1070 900 1050 {lab=hold_n}
C {devices/lab_pin.sym} 900 1050 0 0 {name=l60 sig_type=std_logic lab=hold_n}
N 900 1130 900 1150 {lab=0}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l61 sig_type=std_logic lab=0}
C {devices/bsource.sym} 100 1300 0 0 {name=bclock VAR=V FUNC="v(trial_clock)*(1-v(select))+v(periodic_clock)*v(select)" m=1}
N 100 1270 100 1250 {lab=clk}
C {devices/lab_pin.sym} 100 1250 0 0 {name=l62 sig_type=std_logic lab=clk}
N 100 1330 100 1350 {lab=0}
C {devices/lab_pin.sym} 100 1350 0 0 {name=l63 sig_type=std_logic lab=0}
C {devices/bsource.sym} 260 1300 0 0 {name=binp VAR=V FUNC="v(common)+v(difference)/2" m=1}
N 260 1270 260 1250 {lab=clean_p}
C {devices/lab_pin.sym} 260 1250 0 0 {name=l64 sig_type=std_logic lab=clean_p}
N 260 1330 260 1350 {lab=0}
C {devices/lab_pin.sym} 260 1350 0 0 {name=l65 sig_type=std_logic lab=0}
C {devices/bsource.sym} 420 1300 0 0 {name=binn VAR=V FUNC="v(common)-v(difference)/2" m=1}
N 420 1270 420 1250 {lab=clean_n}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l66 sig_type=std_logic lab=clean_n}
N 420 1330 420 1350 {lab=0}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l67 sig_type=std_logic lab=0}
C {devices/capa.sym} 580 1300 0 0 {name=cload_p m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 580 1270 580 1250 {lab=outp}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l68 sig_type=std_logic lab=outp}
N 580 1330 580 1350 {lab=0}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l69 sig_type=std_logic lab=0}
C {devices/capa.sym} 740 1300 0 0 {name=cload_n m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 740 1270 740 1250 {lab=outn}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l70 sig_type=std_logic lab=outn}
N 740 1330 740 1350 {lab=0}
C {devices/lab_pin.sym} 740 1350 0 0 {name=l71 sig_type=std_logic lab=0}
C {devices/ind.sym} 900 1300 0 0 {name=lhold_p m=1 value=1u footprint=1206 device=inductor}
N 900 1270 900 1250 {lab=static_dp}
C {devices/lab_pin.sym} 900 1250 0 0 {name=l72 sig_type=std_logic lab=static_dp}
N 900 1330 900 1350 {lab=hold_p}
C {devices/lab_pin.sym} 900 1350 0 0 {name=l73 sig_type=std_logic lab=hold_p}
C {devices/ind.sym} 1060 1300 0 0 {name=lhold_n m=1 value=1u footprint=1206 device=inductor}
N 1060 1270 1060 1250 {lab=static_dn}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l74 sig_type=std_logic lab=static_dn}
N 1060 1330 1060 1350 {lab=hold_n}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l75 sig_type=std_logic lab=hold_n}
C {devices/vcvs.sym} 1300 1300 0 0 {name=estatic_p value=0.5}
N 1300 1270 1300 1250 {lab=static_inp}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=l76 sig_type=std_logic lab=static_inp}
N 1300 1330 1300 1350 {lab=common}
C {devices/lab_pin.sym} 1300 1350 0 0 {name=l77 sig_type=std_logic lab=common}
N 1260 1280 1230 1280 {lab=static_difference}
C {devices/lab_pin.sym} 1230 1280 0 0 {name=l78 sig_type=std_logic lab=static_difference}
N 1260 1320 1230 1320 {lab=0}
C {devices/lab_pin.sym} 1230 1320 0 0 {name=l79 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 1500 1300 0 0 {name=estatic_n value=-0.5}
N 1500 1270 1500 1250 {lab=static_inn}
C {devices/lab_pin.sym} 1500 1250 0 0 {name=l80 sig_type=std_logic lab=static_inn}
N 1500 1330 1500 1350 {lab=common}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l81 sig_type=std_logic lab=common}
N 1460 1280 1430 1280 {lab=static_difference}
C {devices/lab_pin.sym} 1430 1280 0 0 {name=l82 sig_type=std_logic lab=static_difference}
N 1460 1320 1430 1320 {lab=0}
C {devices/lab_pin.sym} 1430 1320 0 0 {name=l83 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 0 1500 0 0 {name=control only_toplevel=true value=".csparam supply=\{vdd\}
.control
set num_threads=1

* search settings, as in the decision bench
let span = 0.08
let steps = 12
let confirm = 1e-3
let nudge = 1e-6
let overdrive = 1e-3
let half = supply / 2
let tenth = supply / 10
let short_read = 4.48e-9
let long_read = 8.98e-9

* decision counts and levels
let period = 2e-9
let first_read = 2.95e-9
let typical_count = 167
let corner_count = 40
let level_sigmas = 0 * vector(6)
let level_sigmas[0] = -1.5
let level_sigmas[1] = -0.9
let level_sigmas[2] = -0.3
let level_sigmas[3] = 0.3
let level_sigmas[4] = 0.9
let level_sigmas[5] = 1.5

let decision = 0
let middle = 0
let trip = 0
let buffer_edge = 0
let trip_edge = 0
let integration = 0
let middle_time = 0
let dp_middle = 0
let dn_middle = 0
let density_floor = 0
let band = 0
let noise_step = 0
let amplitude = 0
let prediction = 0
let count = corner_count
let level = 0
let highs = 0
let lows = 0
let unresolved = 0
let read = 0
let when = 0
let stop = 0

* Trials run both cycles at the same input with the noise sources off. The two ends come first and must decide
* low and high, the bisection follows, and two trials a millivolt either side of its result must decide low and
* high again.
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
  alter vdifference dc = middle

  let decision = 0
  tran 10p 4.5n
  let latch_difference = v(xdut.xp) - v(xdut.xn)
  meas tran latch_read find latch_difference at=$&short_read
  let decision = latch_read
  destroy
  if abs(decision) < half
    tran 10p 9n
    let latch_difference = v(xdut.xp) - v(xdut.xn)
    meas tran latch_read find latch_difference at=$&long_read
    let decision = latch_read
    destroy
  end
  if abs(decision) < half
    let middle = middle + nudge
    alter vdifference dc = middle
    tran 10p 9n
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
let trip = (low + high) / 2

* The integration runs from the buffered clock's second rising edge to the moment the leading latch output has
* risen by a tenth of the supply, in a trial 1 mV above the trip point, and dp and dn are read halfway.
alter vdifference dc = trip + overdrive
tran 5p 4.5n
meas tran buffer_read when v(xdut.clock_buffered)=$&half rise=2
let leading = (v(xdut.xp) + v(xdut.xn) + abs(v(xdut.xp) - v(xdut.xn))) / 2
meas tran trip_read when leading=$&tenth rise=1 td=3n
let buffer_edge = buffer_read
let trip_edge = trip_read
let integration = trip_edge - buffer_edge
if integration <= 0
  echo \\"error: the latch trips before the buffered clock edge\\"
  quit 3
end
let middle_time = (buffer_edge + trip_edge) / 2
meas tran dp_read find v(xdut.dp) at=$&middle_time
meas tran dn_read find v(xdut.dn) at=$&middle_time
let dp_middle = dp_read
let dn_middle = dn_read
destroy

* The preamp alone is held at mid-integration, dp and dn fed through inductors that are open in the noise
* analysis. The floor is sought below 1 / T_int, since the density rises again above it. The inductors
* are small in the transients, where a large one stops the first time step.
alter vhold_p dc = dp_middle
alter vhold_n dc = dn_middle
alter lhold_p = 1e9
alter lhold_n = 1e9
let band = 1 / integration
noise v(static_dp, static_dn) vstatic dec 20 1e3 $&band
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
let density_squared = inoise_spectrum * inoise_spectrum
let density_floor = vecmin(density_squared)
setplot const
destroy noise1 noise2
alter lhold_p = 1e-6
alter lhold_n = 1e-6

* Each source carries half of the differential density. The step divides the clock period by the least odd
* count that keeps it within a tenth of the integration time, so that no noise sample falls on a clock
* breakpoint, where ngspice stops with a time step too small.
let noise_step = period / (2 * ceil((10 * period / integration - 1) / 2) + 1)
let amplitude = sqrt(density_floor / 2 / (2 * noise_step))
let prediction = sqrt(density_floor / (2 * integration))
alter @vnoise_p[trnoise] = [ $&amplitude $&noise_step 0 0 ]
alter @vnoise_n[trnoise] = [ $&amplitude $&noise_step 0 0 ]
alter vselect dc = 1

* The full count runs at the typical corner, the only one at 1.8 V, where proof_noise is judged. The first
* decision after the clock starts is left out of each level's count.
if abs(supply - 1.8) < 1e-3
  let count = typical_count
end
let stop = first_read + count * period + 10e-12
let level_index = 0
while level_index < 6
  let level = trip + prediction * level_sigmas[level_index]
  alter vdifference dc = level
  tran 10p $&stop
  let output_difference = v(outp) - v(outn)
  let highs = 0
  let lows = 0
  let cycle = 1
  while cycle <= count
    let when = first_read + cycle * period
    meas tran output_read find output_difference at=$&when
    let read = output_read
    if read > half
      let highs = highs + 1
    end
    if read < -half
      let lows = lows + 1
    end
    let cycle = cycle + 1
  end
  destroy
  let unresolved = unresolved + count - highs - lows
  let number = level_index + 1
  let level_uv = 1e6 * (level - trip)
  echo \\"level_uv_$&number = $&level_uv\\"
  echo \\"high_$&number = $&highs\\"
  echo \\"low_$&number = $&lows\\"
  let level_index = level_index + 1
end

let trip_uv = 1e6 * trip
let integration_ps = 1e12 * integration
let density_nv = 1e9 * sqrt(density_floor)
let noise_step_ps = 1e12 * noise_step
let amplitude_uv = 1e6 * amplitude
let prediction_uv = 1e6 * prediction
let dp_middle_mv = 1e3 * dp_middle
let dn_middle_mv = 1e3 * dn_middle
echo \\"trip_uv = $&trip_uv\\"
echo \\"integration_ps = $&integration_ps\\"
echo \\"dp_middle_mv = $&dp_middle_mv\\"
echo \\"dn_middle_mv = $&dn_middle_mv\\"
echo \\"density_nv = $&density_nv\\"
echo \\"noise_step_ps = $&noise_step_ps\\"
echo \\"amplitude_uv = $&amplitude_uv\\"
echo \\"prediction_uv = $&prediction_uv\\"
echo \\"count = $&count\\"
echo \\"unresolved = $&unresolved\\"
.endc
"}
