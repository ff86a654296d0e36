* bench fixture: pin drive, trim code, reference load

.param code=8
.param sampling=0

* transient tolerance of the settle, cycle, wake and start-up runs
.param tolerance=1e-5
.csparam tolerance={tolerance}

* 1 kohm source impedance on every input pin
.subckt rhiba_pins src pdsrc c3 c2 c1 c0 inp pd trim3 trim2 trim1 trim0 vss
xrin src inp vss rppd w=1u l=3.58u b=0
xrpd pdsrc pd vss rppd w=1u l=3.58u b=0
xr3 c3 trim3 vss rppd w=1u l=3.58u b=0
xr2 c2 trim2 vss rppd w=1u l=3.58u b=0
xr1 c1 trim1 vss rppd w=1u l=3.58u b=0
xr0 c0 trim0 vss rppd w=1u l=3.58u b=0
.ends rhiba_pins

* static trim code from the parameter code, at the level of the supply node
.subckt rhiba_code c3 c2 c1 c0 vss supply
e3 c3 vss supply vss {floor(code/8)-2*floor(code/16)}
e2 c2 vss supply vss {floor(code/4)-2*floor(code/8)}
e1 c1 vss supply vss {floor(code/2)-2*floor(code/4)}
e0 c0 vss supply vss {code-2*floor(code/2)}
.ends rhiba_code

* sampling switch
.subckt rhiba_tg a b on off vdd vss
xn a on b vss sg13_lv_nmos w=10u l=0.13u ng=2
xp a off b vdd sg13_lv_pmos w=20u l=0.13u ng=4
.ends rhiba_tg

* 10 pF reference node plus 2 pF sampling capacitor behind the switch
* the areas follow the corner's cap_carea so that the load is 10 pF and 2 pF at every corner
* while the macro's own cap_cmim follows the corner
* while the switch is open the sampling capacitor is held at vss, as the converter's reset
* does. left floating behind 55 mohm of the kit's series resistor, that node kept the
* operating point from converging at reltol 1e-5
* the switch belongs to the converter's domain, so it runs from vlow and not from the
* buffer's supply
.subckt rhiba_load out vss
xcl out vss cap_cmim w={sqrt(10p/cap_carea)*1u} l={sqrt(10p/cap_carea)*1u}
vlow low vss {vlow}
eon on vss low vss {sampling}
eoff off vss low vss {1-sampling}
xtg out sample on off low vss rhiba_tg
xreset sample off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcs sample vss cap_cmim w={sqrt(2p/cap_carea)*1u} l={sqrt(2p/cap_carea)*1u}
.ends rhiba_load
