rhiba trim strings: R and Rz at every code, current step and Rz tracking against R over rz_ratio
.include $ROOT/benches/fixture.spice

vsupply vdd 0 {vdd}
.csparam nominal={nominal}
.csparam rz_ratio={rz_ratio}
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
set previous = 0
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$value
  reset
  op
  let r = v(degen)/nominal
  let rz = (v(comp) - v(out))/10u
  let ratio = (rz_ratio*rz/r - 1)*100
  echo "code $value: r = $&r ohm, rz = $&rz ohm"
  echo "ratio_error_pct = $&ratio"
  if $previous > 0
    let step = ($previous/r)^2*100 - 100
    echo "step_pct = $&step"
  end
  set previous = "$&r"
end
.endc
.end
