unselected trim plate under a switching dp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.param low=0.2

vdp dp 0 pulse({supply} {low} 1n 200p 50p 750p 2n)
vprobe dp top 0
cu top plate 0.1f
cp plate 0 0.4f
xswitch plate 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
tran 2p 400n 0 5p
let swing = v(dp)[0] - 0.2

foreach cycle 1 2 10 50 200
  let start = ($cycle - 1) * 2n
  let fall_start = start + 1n
  let fall_end = start + 1.2n
  let evaluate_end = start + 1.95n
  meas tran plate_start find v(plate) at=$&start
  meas tran plate_low find v(plate) at=$&fall_end
  meas tran plate_late find v(plate) at=$&evaluate_end
  meas tran charge_fall integ i(vprobe) from=$&fall_start to=$&fall_end
  meas tran charge_evaluate integ i(vprobe) from=$&fall_start to=$&evaluate_end
  let plate_start_mv = 1e3 * plate_start
  let plate_low_mv = 1e3 * plate_low
  let plate_late_mv = 1e3 * plate_late
  let load_fall_af = -1e18 * charge_fall / swing
  let load_evaluate_af = -1e18 * charge_evaluate / swing
  echo "plate_start_mv_$cycle = $&plate_start_mv"
  echo "plate_low_mv_$cycle = $&plate_low_mv"
  echo "plate_late_mv_$cycle = $&plate_late_mv"
  echo "load_fall_af_$cycle = $&load_fall_af"
  echo "load_evaluate_af_$cycle = $&load_evaluate_af"
end
.endc

.end
