rhiba amplifier alone: open-loop gain from a voltage probe between out and sense
.include $ROOT/spice/rhiba_amp.spice
.param vcm=0.8

vsupply vdd 0 {vdd}
vin inp 0 dc {vcm}

* nbias from one unit and its foot, as in the bias block, at the nominal 4 uA
ibias vdd nbias 4u
xdiode nbias nbias foot 0 sg13_lv_nmos w=2u l=1u ng=1
xfoot foot vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

xdut vdd 0 inp sense out comp vdd nbias rhiba_amp
vprobe sense out dc 0 ac 1

* 10 pF at every corner, as in the fixture, and about 3 kOhm for Rz
xload out 0 cap_cmim w={sqrt(10p/cap_carea)*1u} l={sqrt(10p/cap_carea)*1u}
xrz comp out 0 rppd w=1u l=10.9u b=0

.control
op
let offset = (v(out) - v(inp))*1e3
echo "op_offset_mv = $&offset"

* sense sees the probe and draws no current, so -v(out)/v(sense) is the open-loop gain
ac dec 20 1 100meg
let loopgain = -v(out)/v(sense)
let mag = db(loopgain)
meas ac gain find mag at=1
echo "gain_db = $&gain"
.endc
.end
