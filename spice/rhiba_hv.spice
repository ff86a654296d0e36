* rhiba_hv top level: wiring of the three leaf blocks

.subckt rhiba_hv vdd vss inp sense out pd trim3 trim2 trim1 trim0 itest
* pbias, the loop's own gate line, reaches no other block. it stays a net of the top level so
* that the injector bench finds the injector's drain there
xbias vdd vss pd pd_b degen pbias pamp itest rhiba_hv_bias
xtrim vdd vss trim3 trim2 trim1 trim0 degen comp out rhiba_hv_trim
xamp vdd vss inp sense out comp pd pd_b pamp rhiba_hv_amp
.ends rhiba_hv
