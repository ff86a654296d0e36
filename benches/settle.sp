rhiba settling: 100 mV step from 0.75 to 0.85 V and back, time to within 0.1 percent
.include $ROOT/spice/rhiba.spice
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
vin src 0 dc 0.75 pwl(0 0.75 100n 0.75 102n 0.85 1.1u 0.85 1.102u 0.75)
vpd pdsrc 0 dc 0
xcode c3 c2 c1 c0 0 vdd rhiba_code
xpins src pdsrc c3 c2 c1 c0 inp pd trim3 trim2 trim1 trim0 0 rhiba_pins
xdut vdd 0 inp out out pd trim3 trim2 trim1 trim0 itest rhiba
xload out vdd 0 rhiba_load

.control
save v(out) v(inp)

* final values: live operating points at either input
op
let low = v(out)
set low = "$&low"
alter vin dc=0.85
op
let high = v(out)
set high = "$&high"
alter vin dc=0.75

* tight tolerance for the 100 uV band, set after the operating point, which converges poorly with it
option reltol=$&tolerance
tran 0.25n 2.1u 0 1n
let rising = (time gt 100n) * (time lt 1.1u)
let falling = time gt 1.1u
let outrise = time * rising * (abs(v(out) - $high) gt 100e-6)
let outfall = time * falling * (abs(v(out) - $low) gt 100e-6)
let up = (vecmax(outrise) - 100n)*1e9
let down = (vecmax(outfall) - 1.1u)*1e9
if up < 0
  let up = 0
end
if down < 0
  let down = 0
end
echo "rising edge"
echo "settle_ns = $&up"
echo "falling edge"
echo "settle_ns = $&down"
.endc
.end
