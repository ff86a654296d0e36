* wiring
.subckt rhiba_amp vdd vss inp
.ends rhiba_amp
.subckt rhiba vdd vss inp sense out
+ pd trim3 itest width=1
xamp vdd vss inp rhiba_amp
.ends rhiba
