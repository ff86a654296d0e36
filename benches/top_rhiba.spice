* the top level that the shared benches simulate in a configuration of rhiba

.param hv=0
.param held_low=0
.param nominal=4u
.param rz_ratio=8
* the sampling switch runs from the supply itself
.param vlow={vdd}

* a copy of the bias block's start-up injector, for the injector bench
.subckt rhiba_injector drain gate source bulk
xcopy drain gate source bulk sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends rhiba_injector

* a deck picks its top level by .if on hv, and ngspice expands both branches before it drops
* one, so the other variant's cells are declared here with nothing in them
.subckt rhiba_hv vdd vss inp sense out pd trim3 trim2 trim1 trim0 itest
.ends rhiba_hv
.subckt rhiba_hv_trim vdd vss trim3 trim2 trim1 trim0 degen comp out
.ends rhiba_hv_trim
.subckt rhiba_hv_bias vdd vss pd pd_b degen pbias pamp itest
.ends rhiba_hv_bias
.subckt rhiba_hv_amp vdd vss inp sense out comp pd pd_b pbias
.ends rhiba_hv_amp
