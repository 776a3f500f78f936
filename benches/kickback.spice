* kickback bench of the comparator, netlisted by xschem from xschem/benches/kickback.sch
**.subckt kickback
xdut vdd vss clk inp inn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_sign outp outn comparator
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon common 0 {vdd/2}
vtrial_clock trial_clock 0 pwl(0 0 0.975n 0 1.025n {vdd} 1.975n {vdd} 2.025n 0 2.975n 0 3.025n {vdd} 20n {vdd})
vperiodic_clock periodic_clock 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
vselect select 0 0
vtrip trip 0 0
vbefore before 0 0
vafter after 0 0
vblend blend 0 pwl(0 0 2n 0 2.05n 1)
vtrim5 trim[5] 0 0
vtrim4 trim[4] 0 0
vtrim3 trim[3] 0 0
vtrim2 trim[2] 0 0
vtrim1 trim[1] 0 0
vtrim0 trim[0] 0 0
vsign trim_sign 0 0
bclock clk 0 V = v(trial_clock)*(1-v(select))+v(periodic_clock)*v(select) m=1
binp source_p 0 V = v(common)+(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2 m=1
binn source_n 0 V = v(common)-(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2 m=1
rsource_p source_p inp 1k m=1
rsource_n source_n inn 1k m=1
cload_p outp 0 25f m=1
cload_n outn 0 25f m=1
**** begin user architecture code

.csparam supply={vdd}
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
      echo "error: the level of $&level V of sense $&sense decided against its input, outputs $&output_end V apart"
      quit 3
    end

    let differential = (v(inp) - v(inn)) - (v(source_p) - v(source_n))
    let common = (v(inp) + v(inn)) / 2 - (v(source_p) + v(source_n)) / 2
    let cut-tstart = window_start - margin
    let cut-tstop = window_stop + margin
    cutout differential common
    if side eq 0
      wrdata kickback_0{$&number}_positive.txt differential common
    else
      wrdata kickback_0{$&number}_negative.txt differential common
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
echo "trip_uv = $&trip_uv"
echo "window_start_ns = $&window_start_ns"
echo "window_stop_ns = $&window_stop_ns"
echo "largest_step_ps = $&largest_step_ps"
let level_index = 0
while level_index < 8
  let number = level_index + 1
  let level_mv = 1e3 * levels[level_index]
  echo "level_mv_$&number = $&level_mv"
  let level_index = level_index + 1
end
echo "files = $&files"
.endc


**** end user architecture code
**.ends
.end
