.subckt rhiba_hv_bias vdd vss pd pd_b degen pbias pamp itest

* power-down inverter
xinvp pd_b pd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum length, drives the amplifier's presets
xinvn pd_b pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum length

* beta multiplier, k = 4
* ma and mb are self-cascoded. the upper halves hold the lower drains near 0.1 v in both legs,
* which cuts the current's supply dependence from 3.4 % to 1.1 % over 2.97 to 3.63 v
xmau gate_n gate_n mid_a vss sg13_hv_nmos w=20u l=2u ng=2 $ upper half, four times the unit's w/l
xma mid_a gate_n vss vss sg13_hv_nmos w=5u l=2u ng=1 $ unit device, 2 ua
xmbu1 pbias gate_n mid_b vss sg13_hv_nmos w=20u l=2u ng=2 $ one of four copies of the upper half
xmbu2 pbias gate_n mid_b vss sg13_hv_nmos w=20u l=2u ng=2 $ one of four copies of the upper half
xmbu3 pbias gate_n mid_b vss sg13_hv_nmos w=20u l=2u ng=2 $ one of four copies of the upper half
xmbu4 pbias gate_n mid_b vss sg13_hv_nmos w=20u l=2u ng=2 $ one of four copies of the upper half
xmb1 mid_b gate_n degen vss sg13_hv_nmos w=5u l=2u ng=1 $ one of four copies of ma
xmb2 mid_b gate_n degen vss sg13_hv_nmos w=5u l=2u ng=1 $ one of four copies of ma
xmb3 mid_b gate_n degen vss sg13_hv_nmos w=5u l=2u ng=1 $ one of four copies of ma
xmb4 mid_b gate_n degen vss sg13_hv_nmos w=5u l=2u ng=1 $ one of four copies of ma
xpa gate_n pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ unit device, same as the amplifier's
xpb pbias pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ unit device, same as the amplifier's

* amplifier line
* the tail and m7 mirror diodes of their own and not pbias. on pbias their 1.3 pf of gate slowed
* the loop after wake-up to a time constant of about 430 ns at ss, 85 c and 2.97 v, and a step
* at out reached the loop through the gate-drain capacitance of m7
xmcu1 pamp gate_n mid_c vss sg13_hv_nmos w=20u l=2u ng=2 $ copy of the upper half
xmcu2 pamp gate_n mid_c vss sg13_hv_nmos w=20u l=2u ng=2 $ copy of the upper half
xmc1 mid_c gate_n vss vss sg13_hv_nmos w=5u l=2u ng=1 $ copy of ma
xmc2 mid_c gate_n vss vss sg13_hv_nmos w=5u l=2u ng=1 $ copy of ma
xpc1 pamp pamp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ unit device, two halve the line's recovery from a step at out
xpc2 pamp pamp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ unit device, two halve the line's recovery from a step at out

* test copy
* a plain unit is enough, because the hv pmos at l = 4 um moves by about 0.5 % between 1 v and 3.3 v of drain
xpt itest pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ unit device, drain near xpa's

* power-down clamps
xcp pbias pd_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 $ minimum size, lifts the pbias line in under 100 ns
xcpa pamp pd_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 $ minimum size, lifts the amplifier line in under 100 ns
xcn gate_n pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size clamp

* start-up
* the pull-up's gate is tied to vss and a small switch is placed above it, because its
* large channel charge, gated by pd, kicked sense to the rail at every pd edge
* once the loop runs, the sense copy holds the injector gate near vss while its source sits
* at gate_n, so the injector is reverse biased by about 0.7 v
xse pull pd vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 $ minimum size switch
xsl sense vss pull vdd sg13_hv_pmos w=0.3u l=60u ng=1 $ weak pull-up, about 0.5 ua
xss sense gate_n vss vss sg13_hv_nmos w=5u l=2u ng=1 $ copy of ma, far stronger than the pull-up
xsd sense pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ holds the injector off in power-down
xsi pbias sense gate_n vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum length injector

* dummies, at the ends of the matched rows, every terminal on a rail
xdl1 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 $ beside xmb1
xdl2 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 $ beside xmb4
xdu1 vss vss vss vss sg13_hv_nmos w=20u l=2u ng=2 $ beside xmbu1
xdu2 vss vss vss vss sg13_hv_nmos w=20u l=2u ng=2 $ beside xmbu4
xdp1 vdd vdd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ beside xpa
xdp2 vdd vdd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ beside xpt

.ends
