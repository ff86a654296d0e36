rhiba loop gain and phase in unity gain, probe between out and sense, curves for the datasheet
.include $ROOT/benches/fixture.spice
.param vcm=0.8

vsupply vdd 0 {vdd}
vin src 0 dc {vcm}
vpd pdsrc 0 dc 0
xcode c3 c2 c1 c0 0 vdd rhiba_code
xpins src pdsrc c3 c2 c1 c0 inp pd trim3 trim2 trim1 trim0 0 rhiba_pins
.if (hv == 1)
xdut vdd 0 inp sense out pd trim3 trim2 trim1 trim0 itest rhiba_hv
* gate lines near their live level, so that the operating point finds the bias on
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.pamp)={vdd-1.1}
.else
xdut vdd 0 inp sense out pd trim3 trim2 trim1 trim0 itest rhiba
.endif
vprobe sense out dc 0 ac 1
xload out 0 rhiba_load
.nodeset v(out)={vcm}

.control
op
ac dec 40 1 1g
let loopgain = -v(out)/v(sense)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt mag phase

meas ac gain find mag at=1
meas ac unity when mag=0 fall=1
meas ac phaseu find phase when mag=0 fall=1
let pm = 180 + phaseu
let ugf = unity/1e6
echo "gain_db = $&gain"
echo "pm_deg = $&pm"
echo "unity_mhz = $&ugf"
.endc
.end
