rhiba power-supply rejection: ac source on the supply, out over vdd, unity gain, awake
.include $ROOT/benches/fixture.spice

vsupply vdd 0 dc {vdd} ac 1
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
.nodeset v(out)=0.8

.control
op
let live = abs(v(out) - v(inp))*1e3
set live = "$&live"

ac dec 20 1 100meg
let rejection = -db(v(out)/v(vdd))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection

meas ac dc find rejection at=1
meas ac at1k find rejection at=1k
meas ac at100k find rejection at=100k
* a rejection figure at a dead operating point is no figure
if $live > 10
  echo "operating point is not live: out is $live mV from inp"
  let dc = 0
  let at1k = 0
  let at100k = 0
end
echo "psrr_dc_db = $&dc"
echo "psrr_1k_db = $&at1k"
echo "psrr_100k_db = $&at100k"
.endc
.end
