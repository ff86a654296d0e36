* rhiba_hv top level: wiring of the three leaf blocks

.subckt rhiba_hv vdd vss inp sense out pd trim3 trim2 trim1 trim0 itest
* pbias, the loop's own gate line, reaches no other block. it stays a net of the top level so
* that the injector bench finds the injector's drain there
xbias vdd vss pd pd_b degen pbias pamp itest rhiba_hv_bias
xtrim vdd vss trim3 trim2 trim1 trim0 degen comp out rhiba_hv_trim
xamp vdd vss inp sense out comp pd pd_b pamp rhiba_hv_amp

* antenna diodes at the pins that reach only gates, as in rhiba; their n-wells sit on vdd,
* so no pin level from vss to vdd forward-biases them
xd_inp inp vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_sense sense vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_pd pd vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_trim3 trim3 vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_trim2 trim2 vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_trim1 trim1 vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_trim0 trim0 vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
.ends rhiba_hv
