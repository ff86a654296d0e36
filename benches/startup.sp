rhiba start-up: supply ramp with pd low, time from the end of the ramp to the output within 1 mV of its final value
.include $ROOT/benches/fixture.spice

* the operating point sees the full supply, the transient starts from 0 V
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vin src 0 dc 0.8
vpd pdsrc 0 dc 0
xcode c3 c2 c1 c0 0 vdd rhiba_code
xpins src pdsrc c3 c2 c1 c0 inp pd trim3 trim2 trim1 trim0 0 rhiba_pins
.if (hv == 1)
xdut vdd 0 inp out out pd trim3 trim2 trim1 trim0 itest rhiba_hv
* gate lines near their live level, so that the operating point finds the bias on
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.pamp)={vdd-1.1}
.ic v(xdut.pbias)=0 v(xdut.pamp)=0
.else
xdut vdd 0 inp out out pd trim3 trim2 trim1 trim0 itest rhiba
.endif
xload out 0 rhiba_load
* the closed loop's operating point is found from out at the input level
.nodeset v(out)=0.8
* uic takes a node's nodeset as its starting value, so out and the variant's gate lines are
* held at 0 V there, as every other node is
.ic v(out)=0

.control
save v(out) v(inp)

* final value: live operating point at full supply
op
let final = v(out)
let live = abs(final - v(inp))*1e6
set final = "$&final"
set live = "$&live"

* tight tolerance for the 1 mV band, set after the operating point, which converges poorly with it
option reltol=$&tolerance
* every node starts at 0 V with the supply, so no operating point is solved first
tran 1n 5u 0 2n uic
let outside = time * (abs(v(out) - $final) gt 1e-3)
let ready = (vecmax(outside) - 1u)*1e6
if ready < 0
  let ready = 0
end
meas tran inend find v(inp) at=5u
meas tran outend find v(out) at=5u
let miss = abs(outend - inend)*1e3
if miss > 10
  echo "output ends $&miss mV from the input"
  let ready = 4
end
if $live > 10000
  echo "operating point is not live"
  let ready = 4
end
let peak = vecmax(v(out))
echo "ready_us = $&ready"
echo "out_peak_v = $&peak"
echo "end_mv = $&miss"
.endc
.end
