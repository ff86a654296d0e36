rhiba bias block alone: test-pin current at code 1000b, read at the end of a wake from power-down

* rppd cell length, the variant's own
.param cell={hv == 1 ? 12.75u : 7.85u}

* 46 rppd cells in series, the R string at code 1000b, with the heads of every cell
.subckt bench_cells8 a b vss
xr1 a n1 vss rppd w=4u l={cell} b=0
xr2 n1 n2 vss rppd w=4u l={cell} b=0
xr3 n2 n3 vss rppd w=4u l={cell} b=0
xr4 n3 n4 vss rppd w=4u l={cell} b=0
xr5 n4 n5 vss rppd w=4u l={cell} b=0
xr6 n5 n6 vss rppd w=4u l={cell} b=0
xr7 n6 n7 vss rppd w=4u l={cell} b=0
xr8 n7 b vss rppd w=4u l={cell} b=0
.ends bench_cells8

.subckt bench_string a vss
x1 a n8 vss bench_cells8
x2 n8 n16 vss bench_cells8
x3 n16 n24 vss bench_cells8
x4 n24 n32 vss bench_cells8
x5 n32 n40 vss bench_cells8
xr41 n40 n41 vss rppd w=4u l={cell} b=0
xr42 n41 n42 vss rppd w=4u l={cell} b=0
xr43 n42 n43 vss rppd w=4u l={cell} b=0
xr44 n43 n44 vss rppd w=4u l={cell} b=0
xr45 n44 n45 vss rppd w=4u l={cell} b=0
xr46 n45 vss vss rppd w=4u l={cell} b=0
.ends bench_string

vsupply vdd 0 {vdd}
vpd pdsrc 0 dc 0 pwl(0 {vdd} 100n {vdd} 102n 0)
xrpd pdsrc pd 0 rppd w=1u l=3.58u b=0
vtest itest 0 0.6
xdegen degen 0 bench_string

.if (hv == 1)

xdut vdd 0 pd pd_b degen pbias pamp itest rhiba_hv_bias

* the amplifier's 24 pmos units on pamp (3 of the tail, 21 of m7), drains near out. pd_b
* gates only the amplifier's preset there, which is off long before the reading
vdrain drain 0 0.8
xunits drain pamp vdd vdd sg13_hv_pmos w=96u l=4u ng=24

.else

xdut vdd 0 pd pd_b degen nbias itest rhiba_bias

* the 29 nbias units of the amplifier and their feet, drains at the supply
xunit vdd nbias foot 0 sg13_lv_nmos w=58u l=1u ng=29
xfoot foot pd_b 0 0 sg13_lv_nmos w=58u l=0.13u ng=29

.endif

.control
save v(degen) i(vtest)
tran 2n 4u 0 10n
meas tran itest find i(vtest) at=4u
meas tran itest_early find i(vtest) at=3u
let iref = itest*1e6
let drift = (itest - itest_early)/itest*100
echo "settling over the last us: $&drift %"
echo "iref_ua = $&iref"
.endc
.end
