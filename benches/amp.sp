amplifier alone: open-loop gain from a voltage probe between out and sense
.param vcm=0.8

vsupply vdd 0 {vdd}
vin inp 0 dc {vcm}
vprobe sense out dc 0 ac 1
xload out 0 cap_cmim w={sqrt(10p/cap_carea)*1u} l={sqrt(10p/cap_carea)*1u}

.if (hv == 1)
* pbias from the bias block's amplifier line, two diode units at 2 uA each, and about
* 10 kOhm for Rz
ibias pbias 0 4u
xdiode1 pbias pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xdiode2 pbias pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xdut vdd 0 inp sense out comp 0 vdd pbias rhiba_hv_amp
xrz comp out 0 rppd w=1u l=35u b=0
.else
* nbias from one unit and its foot, as in the bias block, at the nominal 4 uA, and about
* 3 kOhm for Rz
ibias vdd nbias 4u
xdiode nbias nbias foot 0 sg13_lv_nmos w=2u l=1u ng=1
xfoot foot vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdut vdd 0 inp sense out comp vdd nbias rhiba_amp
xrz comp out 0 rppd w=1u l=10.9u b=0
.endif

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
