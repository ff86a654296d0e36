# Open-loop gain short of 60 dB

The plain two-stage amplifier gave 56.6 dB at typ. The sg13_lv NMOS output conductance stays at 0.35 to 0.8 per volt of the drain current even at 2 to 4 um length, so the 24 sink units and the pair held both stages down. Without a cascode the sink units also ran at 4.86 uA each (116 uA in all), because their drains sat at 0.8 V while the nbias diode sits at 0.35 V.

Fix: a cascode M8 over the M7 sink, biased by a 2 uA branch (M9 from the mirror line, M10 at M8's current density, M11 an nbias unit) that holds the M7 drain near one unit's VGS. The gain is now 63.6 dB at slow with vcm = 0.85 V, and M7 carries 96 uA at typ.
