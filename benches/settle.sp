rhiba settling: 100 mV step from 0.75 to 0.85 V and back, time to within 0.1 percent
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
vin src 0 dc 0.75 pwl(0 0.75 3u 0.75 3.002u 0.85 4u 0.85 4.002u 0.75)
* the run starts in power-down with out held at the first input by .ic, because the transient's
* operating point at reltol 1e-5 converges there and not always in the closed loop; the step
* comes once the buffer is awake
vpd pdsrc 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
xcode c3 c2 c1 c0 0 vdd rhiba_code
xpins src pdsrc c3 c2 c1 c0 inp pd trim3 trim2 trim1 trim0 0 rhiba_pins
.if (hv == 1)
xdut vdd 0 inp out out pd trim3 trim2 trim1 trim0 itest rhiba_hv
* gate lines near their live level, so that the operating point finds the bias on
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.pamp)={vdd-1.1}
.else
xdut vdd 0 inp out out pd trim3 trim2 trim1 trim0 itest rhiba
.endif
xload out 0 rhiba_load
.ic v(out)=0.75
* the closed loop's operating point is found from out at the input level
.nodeset v(out)=0.75

.control
save v(out) v(inp)

* final values: live operating points at either input
alter vpd dc=0
op
let low = v(out)
set low = "$&low"
* the second is reached by a sweep from the first, because a fresh operating point at 0.85 V
* fails at slow on the extracted netlists
dc vin 0.75 0.85 0.005
let high = v(out)[length(v(out)) - 1]
set high = "$&high"
reset

* tight tolerance for the 100 uV band, set after the operating point, which converges poorly with it
option reltol=$&tolerance
tran 0.25n 5u 0 1n
let rising = (time gt 3u) * (time lt 4u)
let falling = time gt 4u
let outrise = time * rising * (abs(v(out) - $high) gt 100e-6)
let outfall = time * falling * (abs(v(out) - $low) gt 100e-6)
let up = (vecmax(outrise) - 3u)*1e9
let down = (vecmax(outfall) - 4u)*1e9
if up < 0
  let up = 0
end
if down < 0
  let down = 0
end

* the same for 0.01 percent, where a slow tail of about 30 uV decides
let finerise = time * rising * (abs(v(out) - $high) gt 10e-6)
let finefall = time * falling * (abs(v(out) - $low) gt 10e-6)
let upfine = (vecmax(finerise) - 3u)*1e9
let downfine = (vecmax(finefall) - 4u)*1e9
if upfine < 0
  let upfine = 0
end
if downfine < 0
  let downfine = 0
end

echo "rising edge"
echo "settle_ns = $&up"
echo "settle_fine_ns = $&upfine"
echo "falling edge"
echo "settle_ns = $&down"
echo "settle_fine_ns = $&downfine"
.endc
.end
