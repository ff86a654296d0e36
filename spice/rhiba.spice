* rhiba top level: wiring of the three leaf blocks

.subckt rhiba vdd vss inp sense out pd trim3 trim2 trim1 trim0 itest
xbias vdd vss pd pd_b degen nbias itest rhiba_bias
xtrim vdd vss trim3 trim2 trim1 trim0 degen comp out rhiba_trim
xamp vdd vss inp sense out comp pd_b nbias rhiba_amp

* antenna diodes at the pins that reach only gates, because the chip's router may bring
* them in on long metal
xd_inp vss inp dantenna l=0.78u w=0.78u $ the kit's antenna diode
xd_sense vss sense dantenna l=0.78u w=0.78u $ the kit's antenna diode
xd_pd vss pd dantenna l=0.78u w=0.78u $ the kit's antenna diode
xd_trim3 vss trim3 dantenna l=0.78u w=0.78u $ the kit's antenna diode
xd_trim2 vss trim2 dantenna l=0.78u w=0.78u $ the kit's antenna diode
xd_trim1 vss trim1 dantenna l=0.78u w=0.78u $ the kit's antenna diode
xd_trim0 vss trim0 dantenna l=0.78u w=0.78u $ the kit's antenna diode
.ends rhiba
