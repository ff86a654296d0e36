rhiba input-referred noise density in unity gain, estimated from .noise, curve for the datasheet
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
vin src 0 dc 0.8 ac 1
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

noise v(out) vin dec 10 10 100meg
setplot noise1
let density = inoise_spectrum*1e9
set wr_singlescale
set wr_vecnames
wrdata density.txt density

noise v(out) vin lin 1 100k 100k
setplot noise3
let spot = inoise_spectrum*1e9
if $live > 10
  echo "operating point is not live: out is $live mV from inp"
  let spot = 1e6
end
echo "noise_nv = $&spot"
.endc
.end
