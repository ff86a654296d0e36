.subckt rhiba_bias vdd vss pd pd_b degen nbias itest

* power-down inverter
xinvp pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives 150 ff of feet in under 10 ns
xinvn pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum length, narrow for leakage

* beta multiplier, k = 4
* ma and mb are self-cascoded pairs. the halo-implanted lower device keeps a high output
* conductance even at l = 4 um, and alone it moved the current by 9 % over the supply range
xmau gate_n gate_n mid_a vss sg13_lv_nmos w=16u l=1u ng=2 $ upper half, wide so mid_a stays low
xma mid_a gate_n foot_a vss sg13_lv_nmos w=2.85u l=4u ng=1 $ w/l tuned for 4 ua with 24 kohm
xmbu1 gate_p gate_n mid_b vss sg13_lv_nmos w=16u l=1u ng=2 $ one of four copies of the upper half
xmbu2 gate_p gate_n mid_b vss sg13_lv_nmos w=16u l=1u ng=2 $ one of four copies of the upper half
xmbu3 gate_p gate_n mid_b vss sg13_lv_nmos w=16u l=1u ng=2 $ one of four copies of the upper half
xmbu4 gate_p gate_n mid_b vss sg13_lv_nmos w=16u l=1u ng=2 $ one of four copies of the upper half
xmb1 mid_b gate_n foot_b vss sg13_lv_nmos w=2.85u l=4u ng=1 $ one of four copies of ma
xmb2 mid_b gate_n foot_b vss sg13_lv_nmos w=2.85u l=4u ng=1 $ one of four copies of ma
xmb3 mid_b gate_n foot_b vss sg13_lv_nmos w=2.85u l=4u ng=1 $ one of four copies of ma
xmb4 mid_b gate_n foot_b vss sg13_lv_nmos w=2.85u l=4u ng=1 $ one of four copies of ma
xfa foot_a pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the k leg foot, so the drops cancel
xfb foot_b pd_b degen vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 4 mv at 4 ua
xpa gate_n gate_p vdd vdd sg13_lv_pmos w=5u l=4u ng=1 $ 20 um2, long for mirror accuracy
xpb gate_p gate_p vdd vdd sg13_lv_pmos w=5u l=4u ng=1 $ 20 um2, long for mirror accuracy

* nbias unit
xpn nbias gate_p vdd vdd sg13_lv_pmos w=5u l=4u ng=1 $ same as the reference diode
xnu nbias nbias foot_n vss sg13_lv_nmos w=2u l=1u ng=1 $ unit mirrored by the amplifier
xfn foot_n pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same foot as each amplifier unit

* test copy
xpt itest gate_p vdd vdd sg13_lv_pmos w=5u l=4u ng=1 $ same as the reference diode

* power-down clamps
xcp gate_p pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum size clamp
xcn gate_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size clamp
xcb nbias pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size clamp

* start-up
* the sense copy holds the injector gate a few mv above vss once the loop runs, and
* the injector source then sits at gate_n, so it is reverse biased by about 0.4 v
xsl sense pd vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, about 0.3 ua
xss sense gate_n vss vss sg13_lv_nmos w=2.85u l=4u ng=1 $ copy of ma, far stronger than the pull-up
xsd sense pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds the injector off in power-down
xsi gate_p sense gate_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum length injector

* dummies, at the ends of the matched rows, every terminal on a rail
xdl1 vss vss vss vss sg13_lv_nmos w=2.85u l=4u ng=1 $ beside xmb1
xdl2 vss vss vss vss sg13_lv_nmos w=2.85u l=4u ng=1 $ beside xmb4
xdu1 vss vss vss vss sg13_lv_nmos w=16u l=1u ng=2 $ beside xmbu1
xdu2 vss vss vss vss sg13_lv_nmos w=16u l=1u ng=2 $ beside xmbu4
xdp1 vdd vdd vdd vdd sg13_lv_pmos w=5u l=4u ng=1 $ beside xpn
xdp2 vdd vdd vdd vdd sg13_lv_pmos w=5u l=4u ng=1 $ beside xpt

.ends
