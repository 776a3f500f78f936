* noise bench of the comparator, netlisted by xschem from xschem/benches/noise.sch
**.subckt noise
xdut vdd vss clk inp inn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_sign outp outn comparator
xstatic static_inp static_inn static_clock_bar static_clock vdd vss static_drain_p static_drain_n static_dp static_dn preamp
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon common 0 {vdd/2}
vtrial_clock trial_clock 0 pwl(0 0 0.975n 0 1.025n {vdd} 1.975n {vdd} 2.025n 0 2.975n 0 3.025n {vdd} 9.975n {vdd})
vperiodic_clock periodic_clock 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
vselect select 0 0
vdifference difference 0 0
vnoise_p inp clean_p dc 0 trnoise(0 0 0 0)
vnoise_n inn clean_n dc 0 trnoise(0 0 0 0)
vtrim5 trim[5] 0 0
vtrim4 trim[4] 0 0
vtrim3 trim[3] 0 0
vtrim2 trim[2] 0 0
vtrim1 trim[1] 0 0
vtrim0 trim[0] 0 0
vsign trim_sign 0 0
vstatic_clock static_clock 0 {vdd}
vstatic_clock_bar static_clock_bar 0 0
vstatic static_difference 0 dc 0 ac 1
vhold_p hold_p 0 {vdd}
vhold_n hold_n 0 {vdd}
bclock clk 0 V = v(trial_clock)*(1-v(select))+v(periodic_clock)*v(select) m=1
binp clean_p 0 V = v(common)+v(difference)/2 m=1
binn clean_n 0 V = v(common)-v(difference)/2 m=1
cload_p outp 0 25f m=1
cload_n outn 0 25f m=1
lhold_p static_dp hold_p 1u m=1
lhold_n static_dn hold_n 1u m=1
estatic_p static_inp common static_difference 0 0.5
estatic_n static_inn common static_difference 0 -0.5
**** begin user architecture code

.csparam supply={vdd}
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
  echo "error: the latch trips before the buffered clock edge"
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
  echo "level_uv_$&number = $&level_uv"
  echo "high_$&number = $&highs"
  echo "low_$&number = $&lows"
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
echo "trip_uv = $&trip_uv"
echo "integration_ps = $&integration_ps"
echo "dp_middle_mv = $&dp_middle_mv"
echo "dn_middle_mv = $&dn_middle_mv"
echo "density_nv = $&density_nv"
echo "noise_step_ps = $&noise_step_ps"
echo "amplitude_uv = $&amplitude_uv"
echo "prediction_uv = $&prediction_uv"
echo "count = $&count"
echo "unresolved = $&unresolved"
.endc


**** end user architecture code
**.ends
.end
