v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decision bench. The trip point is bisected at trim code zero and at full scale of each sign, and then
each order of a full-scale cycle and a 1 mV cycle about it is run and timed at the later output.} 0 -120 0 0 0.4 0.4 {}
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
N 580 670 580 650 {lab=clk}
C {devices/lab_pin.sym} 580 650 0 0 {name=l16 sig_type=std_logic lab=clk}
N 580 730 580 750 {lab=0}
C {devices/lab_pin.sym} 580 750 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 700 0 0 {name=vtrip value="0" savecurrent=false}
N 740 670 740 650 {lab=trip}
C {devices/lab_pin.sym} 740 650 0 0 {name=l18 sig_type=std_logic lab=trip}
N 740 730 740 750 {lab=0}
C {devices/lab_pin.sym} 740 750 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 700 0 0 {name=vbefore value="0" savecurrent=false}
N 900 670 900 650 {lab=before}
C {devices/lab_pin.sym} 900 650 0 0 {name=l20 sig_type=std_logic lab=before}
N 900 730 900 750 {lab=0}
C {devices/lab_pin.sym} 900 750 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 700 0 0 {name=vafter value="0" savecurrent=false}
N 1060 670 1060 650 {lab=after}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l22 sig_type=std_logic lab=after}
N 1060 730 1060 750 {lab=0}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 700 0 0 {name=vblend value="pwl(0 0 2n 0 2.05n 1)" savecurrent=false}
N 1220 670 1220 650 {lab=blend}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l24 sig_type=std_logic lab=blend}
N 1220 730 1220 750 {lab=0}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/bsource.sym} 100 900 0 0 {name=binp VAR=V FUNC="v(common)+(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2" m=1}
N 100 870 100 850 {lab=inp}
C {devices/lab_pin.sym} 100 850 0 0 {name=l26 sig_type=std_logic lab=inp}
N 100 930 100 950 {lab=0}
C {devices/lab_pin.sym} 100 950 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/bsource.sym} 260 900 0 0 {name=binn VAR=V FUNC="v(common)-(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2" m=1}
N 260 870 260 850 {lab=inn}
C {devices/lab_pin.sym} 260 850 0 0 {name=l28 sig_type=std_logic lab=inn}
N 260 930 260 950 {lab=0}
C {devices/lab_pin.sym} 260 950 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 900 0 0 {name=vtrim5 value="0" savecurrent=false}
N 420 870 420 850 {lab=trim[5]}
C {devices/lab_pin.sym} 420 850 0 0 {name=l30 sig_type=std_logic lab=trim[5]}
N 420 930 420 950 {lab=0}
C {devices/lab_pin.sym} 420 950 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 900 0 0 {name=vtrim4 value="0" savecurrent=false}
N 580 870 580 850 {lab=trim[4]}
C {devices/lab_pin.sym} 580 850 0 0 {name=l32 sig_type=std_logic lab=trim[4]}
N 580 930 580 950 {lab=0}
C {devices/lab_pin.sym} 580 950 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/vsource.sym} 740 900 0 0 {name=vtrim3 value="0" savecurrent=false}
N 740 870 740 850 {lab=trim[3]}
C {devices/lab_pin.sym} 740 850 0 0 {name=l34 sig_type=std_logic lab=trim[3]}
N 740 930 740 950 {lab=0}
C {devices/lab_pin.sym} 740 950 0 0 {name=l35 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 900 0 0 {name=vtrim2 value="0" savecurrent=false}
N 900 870 900 850 {lab=trim[2]}
C {devices/lab_pin.sym} 900 850 0 0 {name=l36 sig_type=std_logic lab=trim[2]}
N 900 930 900 950 {lab=0}
C {devices/lab_pin.sym} 900 950 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1060 900 0 0 {name=vtrim1 value="0" savecurrent=false}
N 1060 870 1060 850 {lab=trim[1]}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l38 sig_type=std_logic lab=trim[1]}
N 1060 930 1060 950 {lab=0}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1220 900 0 0 {name=vtrim0 value="0" savecurrent=false}
N 1220 870 1220 850 {lab=trim[0]}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l40 sig_type=std_logic lab=trim[0]}
N 1220 930 1220 950 {lab=0}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l41 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 1100 0 0 {name=vsign value="0" savecurrent=false}
N 100 1070 100 1050 {lab=trim_sign}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l42 sig_type=std_logic lab=trim_sign}
N 100 1130 100 1150 {lab=0}
C {devices/lab_pin.sym} 100 1150 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/capa.sym} 260 1100 0 0 {name=cload_p m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 260 1070 260 1050 {lab=outp}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l44 sig_type=std_logic lab=outp}
N 260 1130 260 1150 {lab=0}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/capa.sym} 420 1100 0 0 {name=cload_n m=1 value=25f footprint=1206 device="ceramic capacitor"}
N 420 1070 420 1050 {lab=outn}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l46 sig_type=std_logic lab=outn}
N 420 1130 420 1150 {lab=0}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 0 1300 0 0 {name=control only_toplevel=true value=".csparam supply=\{vdd\}
.control
set num_threads=1

* search and cycle settings
let span = 0.08
let steps = 12
let confirm = 1e-3
let nudge = 1e-6
let full_scale = 0.2
let overdrive = 1e-3
let half = supply / 2
let short_read = 4.48e-9
let long_read = 8.98e-9

* codes zero, full positive and full negative
let code_bits = 0 * vector(3)
let code_bits[0] = 0
let code_bits[1] = supply
let code_bits[2] = supply
let code_signs = 0 * vector(3)
let code_signs[0] = 0
let code_signs[1] = supply
let code_signs[2] = 0

* full-scale cycle and overdrive cycle of each order
let befores = 0 * vector(4)
let afters = 0 * vector(4)
let senses = 0 * vector(4)
let befores[0] = full_scale
let afters[0] = -overdrive
let senses[0] = -1
let befores[1] = -full_scale
let afters[1] = overdrive
let senses[1] = 1
let befores[2] = full_scale
let afters[2] = overdrive
let senses[2] = 1
let befores[3] = -full_scale
let afters[3] = -overdrive
let senses[3] = -1

let trips = 0 * vector(3)
let code_times = 0 * vector(3)
let decision = 0
let clock_edge = 0
let output_end = 0
let outp_cross = 0
let outn_cross = 0
let later = 0
let decision_time = 0
let middle = 0
let trip = 0
let before = 0
let after = 0
let bit = 0
let sign = 0
let right = 0
let worst = 0
let timed = 0
let wrong = 0
let code = 0
while code < 3
  let bit = code_bits[code]
  let sign = code_signs[code]
  alter vtrim5 dc = bit
  alter vtrim4 dc = bit
  alter vtrim3 dc = bit
  alter vtrim2 dc = bit
  alter vtrim1 dc = bit
  alter vtrim0 dc = bit
  alter vsign dc = sign
  alter vtrip dc = 0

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
    * after 1.5 ns runs again with a 6 ns evaluation, then once more 1 uV higher, and then stops the run.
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
      alter vbefore dc = middle
      alter vafter dc = middle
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
  let trips[code] = trip
  alter vtrip dc = trip

  * Each order is a full-scale cycle and then the overdrive about the trip point. The decision is right when the
  * outputs end more than half the supply apart with the sense of the overdrive, and only then is it timed, at
  * the later of the two outputs' crossings after the second rising clock edge.
  let order = 0
  while order < 4
    alter vtrip dc = trip
    let before = befores[order]
    let after = afters[order]
    alter vbefore dc = before
    alter vafter dc = after
    let clock_edge = 0
    let output_end = 0
    let outp_cross = 0
    let outn_cross = 0
    tran 5p 5n
    meas tran clock_read when v(clk)=$&half rise=2
    let output_difference = v(outp) - v(outn)
    meas tran output_read find output_difference at=4.98n
    let clock_edge = clock_read
    let output_end = output_read
    if clock_edge < 2.5e-9
      echo \\"error: no second rising clock edge\\"
      quit 3
    end
    let right = 0
    if senses[order] * output_end > half
      let right = 1
    else
      let wrong = wrong + 1
    end
    if right > 0
      if order lt 2
        meas tran outp_read when v(outp)=$&half cross=1 td=3n
        meas tran outn_read when v(outn)=$&half cross=1 td=3n
        let outp_cross = outp_read
        let outn_cross = outn_read
        if outp_cross < clock_edge
          echo \\"error: outp did not cross half the supply after the second rising clock edge\\"
          quit 3
        end
        if outn_cross < clock_edge
          echo \\"error: outn did not cross half the supply after the second rising clock edge\\"
          quit 3
        end
        let later = outp_cross
        if outn_cross > outp_cross
          let later = outn_cross
        end
        let decision_time = later - clock_edge
        if decision_time > worst
          let worst = decision_time
        end
        if decision_time > code_times[code]
          let code_times[code] = decision_time
        end
        let timed = timed + 1
      end
    end
    destroy
    let order = order + 1
  end
  let code = code + 1
end

let trip_zero_mv = 1e3 * trips[0]
let trip_positive_mv = 1e3 * trips[1]
let trip_negative_mv = 1e3 * trips[2]
echo \\"trip_zero_mv = $&trip_zero_mv\\"
echo \\"trip_positive_mv = $&trip_positive_mv\\"
echo \\"trip_negative_mv = $&trip_negative_mv\\"
echo \\"wrong = $&wrong\\"
if code_times[0] > 0
  let t_zero_ps = 1e12 * code_times[0]
  echo \\"t_zero_ps = $&t_zero_ps\\"
end
if code_times[1] > 0
  let t_positive_ps = 1e12 * code_times[1]
  echo \\"t_positive_ps = $&t_positive_ps\\"
end
if code_times[2] > 0
  let t_negative_ps = 1e12 * code_times[2]
  echo \\"t_negative_ps = $&t_negative_ps\\"
end
if timed > 0
  let t_dec_ps = 1e12 * worst
  echo \\"t_dec_ps = $&t_dec_ps\\"
end
.endc
"}
