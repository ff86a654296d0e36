rhiba supply current: operating point in power-down, transient when active
.include $ROOT/benches/fixture.spice
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vin src 0 dc 0.8
* both operating points see pd high, and the transient releases it at 100 ns, because the
* operating point of the active buffer does not converge at every crossing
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
* the closed loop's operating point is found from out at the input level
.nodeset v(out)=0.8

.control
op
let pdcurrent = -i(vsupply)*1e9
let pdout = v(out)
echo "pd_na = $&pdcurrent"
echo "pd_out_v = $&pdout"

tran 2n 3u 0 5n
meas tran iavg avg i(vsupply) from=2u to=3u
let power = -iavg*supply*1e6
meas tran outend find v(out) at=3u
meas tran inend find v(inp) at=3u
let miss = abs(outend - inend)*1e3
echo "active_uw = $&power"
echo "end_mv = $&miss"
.endc
.end
