v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Recovery bench. The trip point is bisected at trim code zero, and then for each order a full-scale cycle
is followed by an overdrive of the other sign about it, searched on a logarithmic scale for the smallest
one decided within half a period and the smallest one decided at all. katrim.recovery judges the trials.} 0 -160 0 0 0.4 0.4 {}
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

* trip point settings
let span = 0.08
let steps = 20
let confirm = 1e-3
let nudge = 1e-7
let half = supply / 2
let short_read = 4.48e-9
let long_read = 8.98e-9

* search settings
let full_scale = 0.2
let lower_end = 5e-8
let upper_end = 1e-2
let search_steps = 14
let limit = 1e-9
let millivolt = 1e-3
let settle = 4e-9
let stop = 7.02e-9
let width = ln(upper_end / lower_end) / 2^search_steps

* Every transient runs with the same 20 ps step, the bisection's as well as the searches', because the trip
* point at ff_hot moved by 0.6 uV between steps of 10 ps and 20 ps, more than the searches resolve.
let step = 20e-12

let decision = 0
let middle = 0
let trip = 0
let sense = 0
let before = 0
let overdrive = 0
let clock_edge = 0
let end_time = 0
let held = 0
let output_end = 0
let outp_start = 0
let outp_end = 0
let outn_start = 0
let outn_end = 0
let outp_cross = 0
let outn_cross = 0
let crossed = 0
let later = 0
let right = 0
let timely = 0
let verdict = 0
let trials = 0

* Trials run both cycles at the same input. The two ends come first and must decide low and high, the
* bisection follows, and two trials a millivolt either side of its result must decide low and high again.
* The nudge is 0.1 uV, within the 0.15 uV that 20 steps resolve, where the decision bench's 1 uV would widen
* the last brackets.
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
  * after 1.5 ns runs again with a 6 ns evaluation, then once more 0.1 uV higher, and then stops the run.
  let decision = 0
  tran $&step 4.5n
  let latch_difference = v(xdut.xp) - v(xdut.xn)
  meas tran latch_read find latch_difference at=$&short_read
  let decision = latch_read
  destroy
  if abs(decision) < half
    tran $&step 9n
    let latch_difference = v(xdut.xp) - v(xdut.xn)
    meas tran latch_read find latch_difference at=$&long_read
    let decision = latch_read
    destroy
  end
  if abs(decision) < half
    let middle = middle + nudge
    alter vbefore dc = middle
    alter vafter dc = middle
    tran $&step 9n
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
alter vtrip dc = trip
let trip_uv = 1e6 * trip
echo \\"trip_uv = $&trip_uv\\"
echo \\"supply_v = $&supply\\"

* Each sense runs three stages. The half-period search tries its upper end, its lower end and then bisects
* in ln V. The memory search bisects the bracket that the first stage's trials leave for the memory criterion
* down to the same width. The last stage times 1 mV after full scale and after 1 mV of the other sign. Every
* trial is printed, and katrim.recovery judges the trials again from the log.
let sense_index = 0
while sense_index < 2
  let sense = 2 * sense_index - 1
  set sense_word = negative
  if sense > 0
    set sense_word = positive
  end
  let stage = 0
  let phase = 0
  let low_log = ln(lower_end)
  let high_log = ln(upper_end)
  let memory_low = 0
  let memory_high = 2 * upper_end
  let memory_steps = 0
  while stage < 3
    let before = -sense * full_scale
    let overdrive = exp((low_log + high_log) / 2)
    set search = half
    if stage eq 0
      if phase eq 0
        let overdrive = upper_end
      end
      if phase eq 1
        let overdrive = lower_end
      end
    end
    if stage eq 1
      set search = memory
    end
    if stage eq 2
      set search = timing
      let overdrive = millivolt
      if phase eq 1
        let before = -sense * millivolt
      end
    end
    alter vbefore dc = before
    alter vafter dc = sense * overdrive

    * An output that ends on the other side of half the supply from where the second edge found it has
    * crossed, and only then is its last crossing measured, since a failed measure voids the run.
    tran $&step $&stop
    meas tran clock_read when v(clk)=$&half rise=2
    let clock_edge = clock_read
    if clock_edge < 2.5e-9
      echo \\"error: no second rising clock edge\\"
      quit 3
    end
    let end_time = clock_edge + settle
    if end_time > stop
      echo \\"error: the transient ends before the read $&settle s after the second rising clock edge\\"
      quit 3
    end
    let output_difference = v(outp) - v(outn)
    meas tran held_read find output_difference at=$&clock_edge
    meas tran end_read find output_difference at=$&end_time
    meas tran outp_start_read find v(outp) at=$&clock_edge
    meas tran outp_end_read find v(outp) at=$&end_time
    meas tran outn_start_read find v(outn) at=$&clock_edge
    meas tran outn_end_read find v(outn) at=$&end_time
    let held = held_read
    let output_end = end_read
    let outp_start = outp_start_read
    let outp_end = outp_end_read
    let outn_start = outn_start_read
    let outn_end = outn_end_read
    let crossed = 0
    set outp_text = none
    set outn_text = none
    if (outp_start - half) * (outp_end - half) < 0
      meas tran outp_read when v(outp)=$&half cross=LAST td=$&clock_edge
      let outp_cross = outp_read
      set outp_text = \\"$&outp_cross\\"
      let crossed = crossed + 1
      let later = outp_cross
    end
    if (outn_start - half) * (outn_end - half) < 0
      meas tran outn_read when v(outn)=$&half cross=LAST td=$&clock_edge
      let outn_cross = outn_read
      set outn_text = \\"$&outn_cross\\"
      let crossed = crossed + 1
      if crossed eq 1
        let later = outn_cross
      end
      if outn_cross > later
        let later = outn_cross
      end
    end
    destroy

    * A trial passes the half-period criterion when both outputs crossed, the later within the limit after the
    * edge, and the outputs end more than half the supply apart with the sense of the overdrive. The memory
    * criterion asks for the last alone, and a timed trial for both crossings and the sense at any time.
    let right = 0
    if sense * output_end > half
      let right = 1
    end
    let timely = 0
    if crossed eq 2
      if later - clock_edge <= limit
        let timely = 1
      end
    end
    let verdict = right * timely
    if stage eq 1
      let verdict = right
    end
    if stage eq 2
      if crossed eq 2
        let verdict = right
      else
        let verdict = 0
      end
    end
    let trials = trials + 1
    echo \\"trial $search $sense_word $&trials before $&before overdrive $&overdrive edge $&clock_edge held $&held outp $outp_text outn $outn_text end $&output_end verdict $&verdict\\"

    * next trial
    if stage eq 0
      if right > 0
        if overdrive < memory_high
          let memory_high = overdrive
        end
      else
        if overdrive > memory_low
          let memory_low = overdrive
        end
      end
      if phase ge 2
        if verdict > 0
          let high_log = ln(overdrive)
        else
          let low_log = ln(overdrive)
        end
      end
      let phase = phase + 1
      if phase eq 1
        if verdict eq 0
          let phase = search_steps + 2
        end
      end
      if phase eq 2
        if verdict > 0
          let phase = search_steps + 2
        end
      end
      if phase ge search_steps + 2
        let stage = 1
        let phase = 0
        let memory_steps = 0
        if memory_low > 0
          if memory_low < memory_high
            if memory_high <= upper_end
              let low_log = ln(memory_low)
              let high_log = ln(memory_high)
              let memory_steps = ceil(ln(ln(memory_high / memory_low) / width) / ln(2) - 1e-6)
            end
          end
        end
        if memory_steps <= 0
          let stage = 2
        end
      end
    else
      if stage eq 1
        if verdict > 0
          let high_log = ln(overdrive)
        else
          let low_log = ln(overdrive)
        end
        let phase = phase + 1
        if phase ge memory_steps
          let stage = 2
          let phase = 0
        end
      else
        let phase = phase + 1
        if phase ge 2
          let stage = 3
        end
      end
    end
  end
  let sense_index = sense_index + 1
end
echo \\"trials = $&trials\\"
.endc
"}
