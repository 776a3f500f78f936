v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kickback bench. The trip point is bisected at trim code zero behind 1 kOhm source resistors, and then each
level from 1 mV to 200 mV of each sign about it is held for three periods of a 500 MHz clock. The disturbance
at the inputs over the second period is written per level, and katrim.kickback takes its peaks.} 0 -160 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 580 700 0 0 {name=vtrial_clock value="pwl(0 0 0.975n 0 1.025n \{vdd\} 1.975n \{vdd\} 2.025n 0 2.975n 0 3.025n \{vdd\} 20n \{vdd\})" savecurrent=false}
N 580 670 580 650 {lab=trial_clock}
C {devices/lab_pin.sym} 580 650 0 0 {name=l16 sig_type=std_logic lab=trial_clock}
N 580 730 580 750 {lab=0}
C {devices/lab_pin.sym} 580 750 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 700 0 0 {name=vperiodic_clock value="pulse(0 \{vdd\} 0.975n 50p 50p 0.95n 2n)" savecurrent=false}
N 740 670 740 650 {lab=periodic_clock}
C {devices/lab_pin.sym} 740 650 0 0 {name=l18 sig_type=std_logic lab=periodic_clock}
N 740 730 740 750 {lab=0}
C {devices/lab_pin.sym} 740 750 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 700 0 0 {name=vselect value="0" savecurrent=false}
N 900 670 900 650 {lab=select}
C {devices/lab_pin.sym} 900 650 0 0 {name=l20 sig_type=std_logic lab=select}
N 900 730 900 750 {lab=0}
C {devices/lab_pin.sym} 900 750 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 700 0 0 {name=vtrip value="0" savecurrent=false}
N 1060 670 1060 650 {lab=trip}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l22 sig_type=std_logic lab=trip}
N 1060 730 1060 750 {lab=0}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 700 0 0 {name=vbefore value="0" savecurrent=false}
N 1220 670 1220 650 {lab=before}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l24 sig_type=std_logic lab=before}
N 1220 730 1220 750 {lab=0}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1380 700 0 0 {name=vafter value="0" savecurrent=false}
N 1380 670 1380 650 {lab=after}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l26 sig_type=std_logic lab=after}
N 1380 730 1380 750 {lab=0}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1540 700 0 0 {name=vblend value="pwl(0 0 2n 0 2.05n 1)" savecurrent=false}
N 1540 670 1540 650 {lab=blend}
C {devices/lab_pin.sym} 1540 650 0 0 {name=l28 sig_type=std_logic lab=blend}
N 1540 730 1540 750 {lab=0}
C {devices/lab_pin.sym} 1540 750 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 900 0 0 {name=vtrim5 value="0" savecurrent=false}
N 100 870 100 850 {lab=trim[5]}
C {devices/lab_pin.sym} 100 850 0 0 {name=l30 sig_type=std_logic lab=trim[5]}
N 100 930 100 950 {lab=0}
C {devices/lab_pin.sym} 100 950 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 900 0 0 {name=vtrim4 value="0" savecurrent=false}
N 260 870 260 850 {lab=trim[4]}
C {devices/lab_pin.sym} 260 850 0 0 {name=l32 sig_type=std_logic lab=trim[4]}
N 260 930 260 950 {lab=0}
C {devices/lab_pin.sym} 260 950 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 900 0 0 {name=vtrim3 value="0" savecurrent=false}
N 420 870 420 850 {lab=trim[3]}
C {devices/lab_pin.sym} 420 850 0 0 {name=l34 sig_type=std_logic lab=trim[3]}
N 420 930 420 950 {lab=0}
C {devices/lab_pin.sym} 420 950 0 0 {name=l35 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 900 0 0 {name=vtrim2 value="0" savecurrent=false}
N 580 870 580 850 {lab=trim[2]}
C {devices/lab_pin.sym} 580 850 0 0 {name=l36 sig_type=std_logic lab=trim[2]}
N 580 930 580 950 {lab=0}
C {devices/lab_pin.sym} 580 950 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 900 0 0 {name=vtrim1 value="0" savecurrent=false}
N 740 870 740 850 {lab=trim[1]}
C {devices/lab_pin.sym} 740 850 0 0 {name=l38 sig_type=std_logic lab=trim[1]}
N 740 930 740 950 {lab=0}
C {devices/lab_pin.sym} 740 950 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 900 0 0 {name=vtrim0 value="0" savecurrent=false}
N 900 870 900 850 {lab=trim[0]}
C {devices/lab_pin.sym} 900 850 0 0 {name=l40 sig_type=std_logic lab=trim[0]}
N 900 930 900 950 {lab=0}
C {devices/lab_pin.sym} 900 950 0 0 {name=l41 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 900 0 0 {name=vsign value="0" savecurrent=false}
N 1060 870 1060 850 {lab=trim_sign}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l42 sig_type=std_logic lab=trim_sign}
N 1060 930 1060 950 {lab=0}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/bsource.sym} 100 1100 0 0 {name=bclock VAR=V FUNC="v(trial_clock)*(1-v(select))+v(periodic_clock)*v(select)" m=1}
N 100 1070 100 1050 {lab=clk}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l44 sig_type=std_logic lab=clk}
N 100 1130 100 1150 {lab=0}
C {devices/lab_pin.sym} 100 1150 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/bsource.sym} 260 1100 0 0 {name=binp VAR=V FUNC="v(common)+(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2" m=1}
N 260 1070 260 1050 {lab=source_p}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l46 sig_type=std_logic lab=source_p}
N 260 1130 260 1150 {lab=0}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/bsource.sym} 420 1100 0 0 {name=binn VAR=V FUNC="v(common)-(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2" m=1}
N 420 1070 420 1050 {lab=source_n}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l48 sig_type=std_logic lab=source_n}
N 420 1130 420 1150 {lab=0}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l49 sig_type=std_logic lab=0}
C {devices/res.sym} 580 1100 0 0 {name=rsource_p value=1k footprint=1206 device=resistor m=1}
N 580 1070 580 1050 {lab=source_p}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l50 sig_type=std_logic lab=source_p}
N 580 1130 580 1150 {lab=inp}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l51 sig_type=std_logic lab=inp}
C {devices/res.sym} 740 1100 0 0 {name=rsource_n value=1k footprint=1206 device=resistor m=1}
N 740 1070 740 1050 {lab=source_n}
C {devices/lab_pin.sym} 740 1050 0 0 {name=l52 sig_type=std_logic lab=source_n}
N 740 1130 740 1150 {lab=inn}
C {devices/lab_pin.sym} 740 1150 0 0 {name=l53 sig_type=std_logic lab=inn}
C {devices/capa.sym} 900 1100 0 0 {name=cload_p m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 900 1070 900 1050 {lab=outp}
C {devices/lab_pin.sym} 900 1050 0 0 {name=l54 sig_type=std_logic lab=outp}
N 900 1130 900 1150 {lab=0}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l55 sig_type=std_logic lab=0}
C {devices/capa.sym} 1060 1100 0 0 {name=cload_n m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 1060 1070 1060 1050 {lab=outn}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l56 sig_type=std_logic lab=outn}
N 1060 1130 1060 1150 {lab=0}
C {devices/lab_pin.sym} 1060 1150 0 0 {name=l57 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 0 1300 0 0 {name=control only_toplevel=true value=".csparam supply=\{vdd\}
.control
set num_threads=1

* search settings, as in the decision bench with 20 steps
let span = 0.08
let steps = 20
let confirm = 1e-3
let nudge = 1e-6
let half = supply / 2
let short_read = 4.48e-9
let long_read = 8.98e-9
let trial_step = 40e-12

* levels about the trip point and the window over the second period
let levels = 0 * vector(8)
let levels[0] = 1e-3
let levels[1] = 2e-3
let levels[2] = 5e-3
let levels[3] = 10e-3
let levels[4] = 20e-3
let levels[5] = 50e-3
let levels[6] = 100e-3
let levels[7] = 200e-3
let window_start = 2.9e-9
let window_stop = 4.9e-9
let largest_step = 10e-12
let margin = 2 * largest_step
let output_time = 4.9e-9

let decision = 0
let middle = 0
let trip = 0
let level = 0
let sense = 0
let number = 0
let side = 0
let output_end = 0
let files = 0

* Trials run both cycles at the same input. The two ends come first and must decide low and high, the
* bisection follows, and two trials a millivolt either side of its result must decide low and high again.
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
  alter vbefore dc = middle
  alter vafter dc = middle

  * A trial is read once the latch outputs are more than half the supply apart. One that has not resolved
  * after 1.5 ns runs again with a 6 ns evaluation, then once more 1 uV higher, and then stops the run. The
  * trials take time steps of up to 40 ps, which left the trip point within the search's resolution at tt
  * and ss_cold against the decision bench's 10 ps, in less than half the time.
  let decision = 0
  tran 10p 4.5n 0 $&trial_step
  let latch_difference = v(xdut.xp) - v(xdut.xn)
  meas tran latch_read find latch_difference at=$&short_read
  let decision = latch_read
  destroy
  if abs(decision) < half
    tran 10p 9n 0 $&trial_step
    let latch_difference = v(xdut.xp) - v(xdut.xn)
    meas tran latch_read find latch_difference at=$&long_read
    let decision = latch_read
    destroy
  end
  if abs(decision) < half
    let middle = middle + nudge
    alter vbefore dc = middle
    alter vafter dc = middle
    tran 10p 9n 0 $&trial_step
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

* Each level holds its input for three periods of the 500 MHz clock, positive side first. The decision of the
* second rising edge must follow the input's sense, and the disturbance is written over the second period
* with a margin of two largest time steps either side, so that the file covers the window whole. Peaks with
* 10 ps steps came within 1.7 % of those with 1 ps steps at tt and ff_cold, in 60 % of the time of 5 ps.
alter vtrip dc = trip
alter vselect dc = 1
let level_index = 0
while level_index < 8
  let level = levels[level_index]
  let number = level_index + 1
  let side = 0
  while side < 2
    let sense = 1 - 2 * side
    alter vbefore dc = sense * level
    alter vafter dc = sense * level
    let output_end = 0
    tran 10p 6n 0 $&largest_step
    let output_difference = v(outp) - v(outn)
    meas tran output_read find output_difference at=$&output_time
    let output_end = output_read
    if sense * output_end < half
      echo \\"error: the level of $&level V of sense $&sense decided against its input, outputs $&output_end V apart\\"
      quit 3
    end

    let differential = (v(inp) - v(inn)) - (v(source_p) - v(source_n))
    let common = (v(inp) + v(inn)) / 2 - (v(source_p) + v(source_n)) / 2
    let cut-tstart = window_start - margin
    let cut-tstop = window_stop + margin
    cutout differential common
    if side eq 0
      wrdata kickback_0\{$&number\}_positive.txt differential common
    else
      wrdata kickback_0\{$&number\}_negative.txt differential common
    end
    let files = files + 1
    destroy all
    let side = side + 1
  end
  let level_index = level_index + 1
end

let trip_uv = 1e6 * trip
let window_start_ns = 1e9 * window_start
let window_stop_ns = 1e9 * window_stop
let largest_step_ps = 1e12 * largest_step
echo \\"trip_uv = $&trip_uv\\"
echo \\"window_start_ns = $&window_start_ns\\"
echo \\"window_stop_ns = $&window_stop_ns\\"
echo \\"largest_step_ps = $&largest_step_ps\\"
let level_index = 0
while level_index < 8
  let number = level_index + 1
  let level_mv = 1e3 * levels[level_index]
  echo \\"level_mv_$&number = $&level_mv\\"
  let level_index = level_index + 1
end
echo \\"files = $&files\\"
.endc
"}
