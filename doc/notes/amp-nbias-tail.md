# Settling tail through nbias

The first fit of the real-number model agreed with the transistors within 2% at slow and missed by up to 40% at typ. The transistors' own 0.1% settling times were the cause: at typ with 12 pF the rising edge of the 100 mV step settled in 89 ns and the falling edge in 154 ns (settle bench, extracted). The step responses showed a tail of about 0.1% of the step that decayed over about 100 ns, at 10 mV and at 100 mV alike, so it was linear. Where the ringing of an edge left the tail just inside the 100 uV band the edge counted as settled early, and where it left it just outside the edge counted as settled late. No single pole can follow that.

A diagnostic transient at typ with 100 pF on nbias removed the tail (100 pF on degen upset the bias loop itself and told nothing), so the path was the step at out and at the tail node reaching nbias through the gate capacitance of the M5 and M7 units, and the bias recovering through its diode.

Fix: 2.4 pF of cap_cmim from nbias to vss in rhiba_amp, drawn as a row of three units above the Miller capacitor. A diagnostic transient at typ with 12 pF and 2 pF on nbias showed the tail at about 0.04% of the step. With it both edges settle in 88.8 to 172.8 ns over the corners and the model agrees within -13.2% to +11.7% (`signoff run signoff/rhiba.toml`, extracted). The extra charge on nbias lengthens the wake-up at slow from 1.30 us to 1.68 us, against the specification's 3 us.
