* rhiba_hv top level: wiring of the three leaf blocks

.subckt rhiba_hv vdd vss inp sense out pd trim3 trim2 trim1 trim0 itest
xbias vdd vss pd pd_b degen pbias itest rhiba_hv_bias
xtrim vdd vss trim3 trim2 trim1 trim0 degen comp out rhiba_hv_trim
xamp vdd vss inp sense out comp pd pd_b pbias rhiba_hv_amp
.ends rhiba_hv
