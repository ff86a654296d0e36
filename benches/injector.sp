rhiba start-up injector current after start
.include $ROOT/spice/rhiba.spice
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
vin src 0 dc 0.8
vpd pdsrc 0 dc 0 pwl(0 {vdd} 100n {vdd} 102n 0)
xcode c3 c2 c1 c0 0 vdd rhiba_code
xpins src pdsrc c3 c2 c1 c0 inp pd trim3 trim2 trim1 trim0 0 rhiba_pins
xdut vdd 0 inp out out pd trim3 trim2 trim1 trim0 itest rhiba
xload out vdd 0 rhiba_load

* the probe names the injector device of the rhiba_bias schematic
.control
save v(out) @n.xdut.xbias.xsi.nsg13_lv_nmos[ids]
tran 1n 3u 0 5n
let inj = @n.xdut.xbias.xsi.nsg13_lv_nmos[ids]
meas tran injend find inj at=3u
let na = abs(injend)*1e9
echo "injector_na = $&na"
.endc
.end
