* trials bench of the comparator, netlisted by xschem from xschem/benches/trials.sch
**.subckt trials
xdut vdd vss clk inp inn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_sign outp outn comparator
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon common 0 {vdd/2}
vclockset clockset 0 0
vdifference difference 0 0
rclock clockset clockslow 1k m=1
cclock clockslow 0 25f m=1
bclock clk 0 V = v(clockslow) m=1
binp inp 0 V = v(common)+v(difference)/2 m=1
binn inn 0 V = v(common)-v(difference)/2 m=1
bapart apart 0 V = abs(v(xdut.xp)-v(xdut.xn)) m=1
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

.control
set num_threads=1
save apart xdut.xp xdut.xn
.endc


**** end user architecture code
**.ends
.end
