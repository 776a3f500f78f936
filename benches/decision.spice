* decision bench of the comparator, netlisted by xschem from xschem/benches/decision.sch
**.subckt decision
xdut vdd vss clk inp inn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_sign outp outn comparator
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon common 0 {vdd/2}
vclock clk 0 pwl(0 0 0.975n 0 1.025n {vdd} 1.975n {vdd} 2.025n 0 2.975n 0 3.025n {vdd} 20n {vdd})
vtrip trip 0 0
vbefore before 0 0
vafter after 0 0
vblend blend 0 pwl(0 0 2n 0 2.05n 1)
binp inp 0 V = v(common)+(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2 m=1
binn inn 0 V = v(common)-(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2 m=1
vtrim5 trim[5] 0 0
vtrim4 trim[4] 0 0
vtrim3 trim[3] 0 0
vtrim2 trim[2] 0 0
vtrim1 trim[1] 0 0
vtrim0 trim[0] 0 0
vsign trim_sign 0 0
cload_p outp 0 25f m=1
cload_n outn 0 25f m=1
**** begin user architecture code

.csparam supply={vdd}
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
      echo "error: trial at $&middle V did not resolve, latch outputs $&decision V apart"
      quit 3
    end

    if phase eq 0
      if decision > 0
        echo "error: decides high at the search's lower end, $&middle V: the transfer does not switch in the search or is not monotonic"
        quit 3
      end
    end
    if phase eq 1
      if decision < 0
        echo "error: decides low at the search's upper end, $&middle V: the transfer does not switch in the search or is not monotonic"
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
        echo "error: decides high $&confirm V below the trip point: the transfer is not monotonic"
        quit 3
      end
    end
    if phase eq steps + 3
      if decision < 0
        echo "error: decides low $&confirm V above the trip point: the transfer is not monotonic"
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
      echo "error: no second rising clock edge"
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
          echo "error: outp did not cross half the supply after the second rising clock edge"
          quit 3
        end
        if outn_cross < clock_edge
          echo "error: outn did not cross half the supply after the second rising clock edge"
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
echo "trip_zero_mv = $&trip_zero_mv"
echo "trip_positive_mv = $&trip_positive_mv"
echo "trip_negative_mv = $&trip_negative_mv"
echo "wrong = $&wrong"
if code_times[0] > 0
  let t_zero_ps = 1e12 * code_times[0]
  echo "t_zero_ps = $&t_zero_ps"
end
if code_times[1] > 0
  let t_positive_ps = 1e12 * code_times[1]
  echo "t_positive_ps = $&t_positive_ps"
end
if code_times[2] > 0
  let t_negative_ps = 1e12 * code_times[2]
  echo "t_negative_ps = $&t_negative_ps"
end
if timed > 0
  let t_dec_ps = 1e12 * worst
  echo "t_dec_ps = $&t_dec_ps"
end
.endc


**** end user architecture code
**.ends
.end
