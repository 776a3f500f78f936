NAND SR latch delay against output load

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param supply=1.62
.param edge=50p
.csparam half={supply/2}

.subckt nand a b y vdd
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

vdd vdd 0 {supply}
vset set_b 0 pulse({supply} 0 3n {edge} {edge} 2n 10n)
vreset reset_b 0 pulse({supply} 0 0.5n {edge} {edge} 1n 10n)

* latch and loads
xtop set_b outn outp vdd nand
xbottom reset_b outp outn vdd nand
cloadp outp 0 0
cloadn outn 0 0

.control
set num_threads=1
foreach load 0 10f 25f
  alter cloadp $load
  alter cloadn $load
  tran 1p 5n 0 2p
  meas tran set_to_outp trig v(set_b) val=$&half fall=1 targ v(outp) val=$&half rise=1
  meas tran set_to_outn trig v(set_b) val=$&half fall=1 targ v(outn) val=$&half fall=1
  let outp_ps = 1e12 * set_to_outp
  let outn_ps = 1e12 * set_to_outn
  echo "outp_ps_$load = $&outp_ps"
  echo "outn_ps_$load = $&outn_ps"
  destroy all
end
.endc

.end
