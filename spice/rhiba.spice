* rhiba top level: wiring of the three leaf blocks

.subckt rhiba vdd vss inp sense out pd trim3 trim2 trim1 trim0 itest
xbias vdd vss pd pd_b degen nbias itest rhiba_bias
xtrim vdd vss trim3 trim2 trim1 trim0 degen comp out rhiba_trim
xamp vdd vss inp sense out comp pd_b nbias rhiba_amp

* antenna diodes at the pins that reach only gates, because the chip's router may bring
* them in on long metal; the n+ diode's model (tt = 0.7 us) stops ngspice's transient when
* pd is released, so the p+ diode to vdd is used
xd_inp inp vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_sense sense vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_pd pd vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_trim3 trim3 vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_trim2 trim2 vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_trim1 trim1 vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
xd_trim0 trim0 vdd dpantenna l=0.78u w=0.78u $ p+ in its n-well, to vdd
.ends rhiba
