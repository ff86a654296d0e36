rhiba trim R string at code 1000b
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
.csparam nominal={nominal}
xcode c3 c2 c1 c0 0 vdd rhiba_code
.if (hv == 1)
xtrim vdd 0 c3 c2 c1 c0 degen comp out rhiba_hv_trim
.else
xtrim vdd 0 c3 c2 c1 c0 degen comp out rhiba_trim
.endif
idegen 0 degen {nominal}
vout out 0 0.8
irz 0 comp 10u

.control
op
let r_kohm = v(degen)/nominal/1k
echo "r_kohm = $&r_kohm"
.endc
.end
