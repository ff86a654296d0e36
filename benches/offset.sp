rhiba input offset in unity gain at 0.8 V
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
vin src 0 dc 0.8
vpd pdsrc 0 dc 0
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
let offset = (v(out) - v(inp))*1e3
echo "offset_mv = $&offset"
.endc
.end
