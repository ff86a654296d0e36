* the top level that the shared benches simulate in a configuration of rhiba_hv

.param hv=1
* out is held low in power-down, so a run from out at vdd does not apply
.param held_low=1
.param nominal=2u
.param rz_ratio=4

* a copy of the bias block's start-up injector, for the injector bench
.subckt rhiba_injector drain gate source bulk
xcopy drain gate source bulk sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends rhiba_injector

* a deck picks its top level by .if on hv, and ngspice expands both branches before it drops
* one, so the other variant's cells are declared here with nothing in them
.subckt rhiba vdd vss inp sense out pd trim3 trim2 trim1 trim0 itest
.ends rhiba
.subckt rhiba_trim vdd vss trim3 trim2 trim1 trim0 degen comp out
.ends rhiba_trim
.subckt rhiba_bias vdd vss pd pd_b degen nbias itest
.ends rhiba_bias
.subckt rhiba_amp vdd vss inp sense out comp pd_b nbias
.ends rhiba_amp
