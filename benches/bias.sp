rhiba bias block alone: test-pin current at code 1000b, read at the end of a wake from power-down
.include $ROOT/spice/rhiba_bias.spice

* 46 rppd cells in series, the R string at code 1000b, with the heads of every cell
.subckt bench_cells8 a b vss
xr1 a n1 vss rppd w=4u l=7.85u b=0
xr2 n1 n2 vss rppd w=4u l=7.85u b=0
xr3 n2 n3 vss rppd w=4u l=7.85u b=0
xr4 n3 n4 vss rppd w=4u l=7.85u b=0
xr5 n4 n5 vss rppd w=4u l=7.85u b=0
xr6 n5 n6 vss rppd w=4u l=7.85u b=0
xr7 n6 n7 vss rppd w=4u l=7.85u b=0
xr8 n7 b vss rppd w=4u l=7.85u b=0
.ends bench_cells8

.subckt bench_string a vss
x1 a n8 vss bench_cells8
x2 n8 n16 vss bench_cells8
x3 n16 n24 vss bench_cells8
x4 n24 n32 vss bench_cells8
x5 n32 n40 vss bench_cells8
xr41 n40 n41 vss rppd w=4u l=7.85u b=0
xr42 n41 n42 vss rppd w=4u l=7.85u b=0
xr43 n42 n43 vss rppd w=4u l=7.85u b=0
xr44 n43 n44 vss rppd w=4u l=7.85u b=0
xr45 n44 n45 vss rppd w=4u l=7.85u b=0
xr46 n45 vss vss rppd w=4u l=7.85u b=0
.ends bench_string

* the 29 nbias units of the amplifier and their feet, drains at the supply
.subckt bench_units nbias pd_b vdd vss
xunit vdd nbias foot vss sg13_lv_nmos w=58u l=1u ng=29
xfoot foot pd_b vss vss sg13_lv_nmos w=58u l=0.13u ng=29
.ends bench_units

vsupply vdd 0 {vdd}
vpd pdsrc 0 dc 0 pwl(0 {vdd} 100n {vdd} 102n 0)
xrpd pdsrc pd 0 rppd w=1u l=3.58u b=0
vtest itest 0 0.6
xdut vdd 0 pd pd_b degen nbias itest rhiba_bias
xdegen degen 0 bench_string
xunits nbias pd_b vdd 0 bench_units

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
