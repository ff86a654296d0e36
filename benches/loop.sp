rhiba loop gain in unity gain, probe between out and sense
.include $ROOT/benches/fixture.spice
.param vcm=0.8
.csparam closed={sampling}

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

* a closed copy of the sampling switch at the output level, 10 uA through it
vtgin tgin 0 {vcm}
vtglow tglow 0 {vlow}
vtgon tgon 0 {vlow}
vtgoff tgoff 0 0
xtgcopy tgin tgout tgon tgoff tglow 0 rhiba_tg
itg tgout 0 10u

* a copy of the load, to show that it is 10 pF or 12 pF at this corner
vloadcopy loadcopy 0 dc {vcm} ac 1
xloadcopy loadcopy 0 rhiba_load
* the closed loop's operating point is found from out at the input level
.nodeset v(out)={vcm}

.control
op
let ron = (v(tgin) - v(tgout))/10u
let offset = (v(out) - v(inp))*1e3
set ron = "$&ron"
set offset = "$&offset"

* sense sees the probe, so the loop gain is -v(out)/v(sense)
ac dec 40 1 1g
let loopgain = -v(out)/v(sense)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac gain find mag at=1
meas ac unity when mag=0 fall=1
meas ac phaseu find phase when mag=0 fall=1
let pm = 180 + phaseu
let ugf = unity/1e6
let loadcap = abs(imag(i(vloadcopy)))/(2*pi*real(frequency))
meas ac loadat find loadcap at=100k
let loaderror = (loadat/((10 + 2*closed)*1p) - 1)*100
echo "gain_db = $&gain"
echo "pm_deg = $&pm"
echo "unity_mhz = $&ugf"
echo "ron_ohm = $ron"
echo "load_error_pct = $&loaderror"
echo "op_offset_mv = $offset"
.endc
.end
