* rhiba top level: wiring of the three leaf blocks

.subckt rhiba vdd vss inp sense out pd trim3 trim2 trim1 trim0 itest
xbias vdd vss pd pd_b degen nbias itest rhiba_bias
xtrim vdd vss trim3 trim2 trim1 trim0 degen comp out rhiba_trim
xamp vdd vss inp sense out comp pd_b nbias rhiba_amp

* estimated wire loads, removed as each block is drawn
cw_degen degen vss 15f
cw_nbias nbias vss 25f
cw_pd_b pd_b vss 30f
cw_comp comp vss 20f
cw_out out vss 25f
.ends rhiba
