rhiba start-up injector current after start
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
vin src 0 dc 0.8
vpd pdsrc 0 dc 0 pwl(0 {vdd} 100n {vdd} 102n 0)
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

* a bench copy of the injector held at the block's own node voltages, so that the figure
* needs only nets that the extracted netlist keeps too
* the variant's pmos gate line is a port of its bias block, and so a net of the top level
.if (hv == 1)
edrain copy_drain 0 xdut.pbias 0 1
.else
edrain copy_drain 0 xdut.xbias.gate_p 0 1
.endif
egate copy_gate 0 xdut.xbias.sense 0 1
esource copy_source 0 xdut.xbias.gate_n 0 1
vcopy copy_drain copy_in 0
xcopy copy_in copy_gate copy_source 0 rhiba_injector

.control
save v(out) i(vcopy)
tran 1n 3u 0 5n
meas tran injend find i(vcopy) at=3u
let na = abs(injend)*1e9
echo "injector_na = $&na"
.endc
.end
