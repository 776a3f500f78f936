* tau bench of the comparator, netlisted by xschem from xschem/benches/tau.sch
**.subckt tau
xdut vdd vss clk inp inn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_sign outp outn comparator
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon common 0 {vdd/2}
vclock clock_wave 0 pwl(0 0 0.975n 0 1.025n {vdd} 1.975n {vdd} 2.025n 0 2.975n 0 3.025n {vdd} 20n {vdd})
vlift clk clock_wave 0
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
vhold hold 0 0
vfeed feed 0 {vdd-0.3}
binp inp 0 V = v(common)+(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2 m=1
binn inn 0 V = v(common)-(v(trip)+v(before)*(1-v(blend))+v(after)*v(blend))/2 m=1
cload_p outp 0 25f m=1
cload_n outn 0 25f m=1
rhold_p xdut.dp hold 1e12 m=1
rhold_n xdut.dn hold 1e12 m=1
rfeed_p xdut.dp feed_p 1e12 m=1
rfeed_n xdut.dn feed_n 1e12 m=1
lfeed_p feed_p feed 1u m=1
lfeed_n feed_n feed 1u m=1
rground_p xdut.drain_p ground_p 1e12 m=1
rground_n xdut.drain_n ground_n 1e12 m=1
cground_p ground_p 0 1u m=1
cground_n ground_n 0 1u m=1
iinject_p 0 xdut.xp dc 0 ac 0
iinject_n 0 xdut.xn dc 0 ac 0 180
iinject_dp 0 xdut.dp dc 0 ac 0
iinject_dn 0 xdut.dn dc 0 ac 0 180
**** begin user architecture code

.nodeset v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2}
.csparam supply={vdd}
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
echo "latch_level_mv = $&latch_level_mv"
echo "latch_imbalance_mv = $&latch_imbalance_mv"
ac lin 1 $&test_frequency $&test_frequency
let latch_admittance = 2 / (v(xdut.xp) - v(xdut.xn))
let latch_gm_us = -1e6 * real(latch_admittance)
let latch_c_ff = 1e15 * imag(latch_admittance) / (2 * pi * test_frequency)
let latch_cg_ps = 1e3 * latch_c_ff / latch_gm_us
echo "latch_gm_us = $&latch_gm_us"
echo "latch_c_ff = $&latch_c_ff"
echo "latch_cg_ps = $&latch_cg_ps"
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
echo "stacked_level_mv = $&stacked_level_mv"
echo "stacked_drain_mv = $&stacked_drain_mv"
ac lin 1 $&test_frequency $&test_frequency
let stacked_admittance = 2 / (v(xdut.dp) - v(xdut.dn))
let stacked_gm_us = -1e6 * real(stacked_admittance)
let stacked_c_ff = 1e15 * imag(stacked_admittance) / (2 * pi * test_frequency)
let stacked_cg_ps = 1e3 * stacked_c_ff / stacked_gm_us
echo "stacked_gm_us = $&stacked_gm_us"
echo "stacked_c_ff = $&stacked_c_ff"
echo "stacked_cg_ps = $&stacked_cg_ps"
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
  let trips[side] = (low + high) / 2
  let side = side + 1
end
let trip_positive_uv = 1e6 * trips[0]
let trip_negative_uv = 1e6 * trips[1]
let trip_width_uv = 1e6 * (high - low)
echo "trip_positive_uv = $&trip_positive_uv"
echo "trip_negative_uv = $&trip_negative_uv"
echo "trip_width_uv = $&trip_width_uv"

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
      echo "error: the outputs did not part with the sense of $&magnitude V of overdrive within 8 ns"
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
      echo "positive_overdrive_uv_$&index = $&overdrive_uv"
      echo "positive_edge_ps_$&index = $&clock_edge"
      echo "positive_outp_ps_$&index = $&outp_cross"
      echo "positive_outn_ps_$&index = $&outn_cross"
    else
      echo "negative_overdrive_uv_$&index = $&overdrive_uv"
      echo "negative_edge_ps_$&index = $&clock_edge"
      echo "negative_outp_ps_$&index = $&outp_cross"
      echo "negative_outn_ps_$&index = $&outn_cross"
    end
    destroy
    let index = index + 1
  end
  let side = side + 1
end
echo "points = $&points"
.endc


**** end user architecture code
**.ends
.end
