rhiba step response: 100 mV step from 0.75 to 0.85 V and back, waveform for the datasheet
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
vin src 0 dc 0.75 pwl(0 0.75 3u 0.75 3.002u 0.85 4u 0.85 4.002u 0.75)
* the run starts in power-down with out held at the first input, as in the settling deck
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
.nodeset v(out)=0.75

.control
save v(out) v(inp)
option reltol=$&tolerance
tran 0.25n 5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(inp)

meas tran low find v(out) at=2.99u
meas tran high find v(out) at=3.99u
let swing = (high - low)*1e3
echo "swing_mv = $&swing"
.endc
.end
