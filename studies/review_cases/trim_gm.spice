input pair gm over id at mid-integration

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
* A 0.76 um tail gives about 100 uA at tt and keeps that size at every corner.
.param tail_width=0.76

vdd vdd 0 {supply}
vcm g 0 {supply/2}
* The drains sit 0.3 V below the supply, about half way to where the latch tail turns on.
vdp dp 0 {supply-0.3}
vdn dn 0 {supply-0.3}

* input pair and clocked tail
xinp dp g s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xinn dn g s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xtail s vdd 0 0 sky130_fd_pr__nfet_01v8 w={tail_width} l=0.15

.control
set num_threads=1
op
let id = @m.xinp.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xinp.msky130_fd_pr__nfet_01v8[gm]
let tail_ua = 2e6*id
let id_over_gm_mv = 1e3*id/gm
let source_mv = 1e3*v(s)
echo "tail_ua = $&tail_ua"
echo "id_over_gm_mv = $&id_over_gm_mv"
echo "source_mv = $&source_mv"
.endc

.end
