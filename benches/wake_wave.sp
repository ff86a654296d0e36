rhiba wake-up from out at vss and at vdd, waveforms for the datasheet
.include $ROOT/benches/fixture.spice
.csparam supply={vdd}
.param start=0

vsupply vdd 0 {vdd}
vin src 0 dc 0.8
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
.nodeset v(out)=0.8

.control
save v(out) v(inp)
set wr_singlescale
set wr_vecnames

foreach begin 0 1
  alterparam start=$begin
  reset
  * reset restores the deck's options, so the tight tolerance is set again on each pass
  option reltol=$&tolerance
  tran 0.5n 4.1u 0 1n
  wrdata wake{$begin}.txt v(out) v(inp)
  meas tran outend find v(out) at=4.1u
  meas tran inend find v(inp) at=4.1u
  let miss = abs(outend - inend)*1e3
  echo "out starts at $begin x vdd"
  echo "end_mv = $&miss"
end
.endc
.end
