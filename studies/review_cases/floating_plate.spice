unselected trim plate under a switching dp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.param low=0.2
.param unit=0.1f
.csparam cycles=2000
.csparam unit_af={unit*1e18}
.csparam swing={supply-low}

vdp dp 0 pulse({supply} {low} 1n 200p 50p 750p 2n)
* unselected unit
cu dp plate {unit}
cp plate 0 0.4f
xswitch plate 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The plate floats, and at the default reltol the Newton residual moves its charge
* by about 0.7 mV per cycle, more than the leakage does, so the tolerances are tightened.
.options reltol=1e-6 abstol=1e-15 chgtol=1e-20

.control
set num_threads=1
let stop = cycles * 2n
tran 2p $&stop 0 5p

* plate level and load per cycle
foreach cycle 1 10 50 200 500 1000 2000
  if $cycle > cycles
    break
  end
  let start = ($cycle - 1) * 2n
  let fall_start = start + 1n
  let fall_end = start + 1.2n
  let evaluate_end = start + 1.95n
  meas tran plate_start find v(plate) at=$&start
  meas tran plate_high find v(plate) at=$&fall_start
  meas tran plate_low find v(plate) at=$&fall_end
  meas tran plate_late find v(plate) at=$&evaluate_end
  let plate_start_mv = 1e3 * plate_start
  let plate_low_mv = 1e3 * plate_low
  let load_fall_af = unit_af * (1 + (plate_low - plate_high) / swing)
  let load_evaluate_af = unit_af * (1 + (plate_late - plate_high) / swing)
  let charge_fall_ac = load_fall_af * swing
  echo "plate_start_mv_$cycle = $&plate_start_mv"
  echo "plate_low_mv_$cycle = $&plate_low_mv"
  echo "charge_fall_ac_$cycle = $&charge_fall_ac"
  echo "load_fall_af_$cycle = $&load_fall_af"
  echo "load_evaluate_af_$cycle = $&load_evaluate_af"
end
.endc

.end
