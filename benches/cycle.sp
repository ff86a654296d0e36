rhiba duty cycle: power-down release, 100 mV step 3 us later, error 400 ns after the step
.include $ROOT/benches/fixture.spice
.param start=0
.csparam supply={vdd}
.csparam held_low={held_low}

vsupply vdd 0 {vdd}
vin src 0 dc 0.75 pwl(0 0.75 3.1u 0.75 3.102u 0.85)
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
.nodeset v(out)=0.75

.control
save v(out) v(inp)

* final value: live operating point with pd low and the input at 0.85 V, reached by a sweep
* from 0.75 V because a fresh operating point at 0.85 V fails at slow on the extracted netlists
alter vpd dc=0
dc vin 0.75 0.85 0.005
let final = v(out)[length(v(out)) - 1]
let live = abs(final - v(inp)[length(v(inp)) - 1])*1e6
set final = "$&final"
set live = "$&live"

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
  tran 0.5n 3.6u 0 1n
  meas tran vat find v(out) at=3.5u
  meas tran inend find v(inp) at=3.6u
  meas tran outend find v(out) at=3.6u
  let error = abs(vat - $final)*1e6
  let miss = abs(outend - inend)*1e3
  if miss > 10
    let error = miss*1e3
  end
  if $live > 10000
    let error = $live
  end
  meas tran outstart find v(out) at=100n
  let peak = vecmax(v(out))
  let startmv = abs(outstart - $begin*supply)*1e3
  echo "out starts at $begin x vdd"
  echo "start_mv = $&startmv"
  echo "out_peak_v = $&peak"
  echo "error_uv = $&error"
  echo "end_mv = $&miss"
end
.endc
.end
