rhiba wake-up: time from power-down release to the output within 1 mV of its final value
.include $ROOT/benches/fixture.spice
.csparam supply={vdd}
.csparam held_low={held_low}
.param start=0

vsupply vdd 0 {vdd}
vin src 0 dc 0.8
* the transient's operating point sees pd high, as at its start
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
.ic v(out)={start*vdd}
* the closed loop's operating point is found from out at the input level
.nodeset v(out)=0.8

.control
save v(out) v(inp)

* final value: live operating point with pd low
alter vpd dc=0
op
let final = v(out)
let live = abs(final - v(inp))*1e6
set final = "$&final"
set live = "$&live"

* the last sample outside the 1 mV band marks the wake-up time
foreach begin 0 1
  * a variant that holds out low in power-down is not run from out at vdd
  if $begin > 0 and held_low > 0
    continue
  end
  alterparam start=$begin
  reset
  * tight tolerance for the band, set after the operating point, which converges poorly with it,
  * and after reset, which restores the deck's options
  option reltol=$&tolerance
  tran 0.5n 4.1u 0 1n
  let outside = time * (abs(v(out) - $final) gt 1e-3)
  let wake = (vecmax(outside) - 100n)*1e6
  if wake < 0
    let wake = 0
  end
  meas tran inend find v(inp) at=4.1u
  meas tran outend find v(out) at=4.1u
  let miss = abs(outend - inend)*1e3
  if miss > 10
    echo "output ends $&miss mV from the input"
    let wake = 4
  end
  if $live > 10000
    echo "operating point is not live"
    let wake = 4
  end
  meas tran outstart find v(out) at=100n
  let peak = vecmax(v(out))
  let startmv = abs(outstart - $begin*supply)*1e3
  echo "out starts at $begin x vdd"
  echo "start_mv = $&startmv"
  echo "out_peak_v = $&peak"
  echo "wake_us = $&wake"
  echo "end_mv = $&miss"
end
.endc
.end
