* power bench of the comparator, netlisted by xschem from xschem/benches/power.sch
**.subckt power
xdut vdd vss clk inp inn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_sign outp outn comparator
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon common 0 {vdd/2}
vclock clk 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
vsquare square 0 pulse(-0.2 0.2 0.5n 50p 50p 1.95n 4n)
binp inp 0 V = v(common)+v(square)/2 m=1
binn inn 0 V = v(common)-v(square)/2 m=1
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

* The first cycle settles the outputs and the plates, and the next 16 are averaged.
let start = 2e-9
let stop = 34e-9
let powers = 0 * vector(3)
let bits = 0 * vector(3)
let bits[0] = 0
let bits[1] = supply
let bits[2] = supply
let signs = 0 * vector(3)
let signs[0] = 0
let signs[1] = supply
let signs[2] = 0
let current = 0
let bit = 0
let sign = 0
let code = 0
while code < 3
  let bit = bits[code]
  let sign = signs[code]
  alter vtrim5 dc = bit
  alter vtrim4 dc = bit
  alter vtrim3 dc = bit
  alter vtrim2 dc = bit
  alter vtrim1 dc = bit
  alter vtrim0 dc = bit
  alter vsign dc = sign
  let current = 0
  tran 5p 34n
  meas tran current_read avg i(vsupply) from=$&start to=$&stop
  let current = current_read
  destroy
  if current eq 0
    echo "error: no supply current measured"
    quit 3
  end
  let powers[code] = -1e6 * supply * current
  let code = code + 1
end

let p_zero_uw = powers[0]
let p_positive_uw = powers[1]
let p_negative_uw = powers[2]
let p_uw = p_zero_uw
if p_positive_uw > p_uw
  let p_uw = p_positive_uw
end
if p_negative_uw > p_uw
  let p_uw = p_negative_uw
end
echo "p_zero_uw = $&p_zero_uw"
echo "p_positive_uw = $&p_positive_uw"
echo "p_negative_uw = $&p_negative_uw"
echo "p_uw = $&p_uw"
.endc


**** end user architecture code
**.ends
.end
