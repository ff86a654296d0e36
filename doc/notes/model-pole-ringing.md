# Model pole taken from one crossing of a ringing response

On the macro's extraction the row model missed at typ with 12 pF: the falling edge of the 100 mV step took 134.7 ns on the transistors and 106.3 ns in the model (-21.1%), with the rest of the figures of that run between -14.5% and +17.0% (`signoff run signoff/rhiba.toml`).

Cause: the pole came from the 0.1% settling of the slower 10 mV step alone. The closed loop rings a little, so that time moves by half a ring period whenever a peak of the ring passes the edge of the band. On the extracted leaves the slower small step took 121.7 ns at this case (tau 17.6 ns), and on the macro 102.7 ns (tau 14.9 ns), although the two responses differ by only a few microvolts. The large falling step also undershoots by 5.8 mV after its slew, and its last ring peak (109 uV) just crosses the band at 130 ns, so the two edges of the 100 mV step differ by 22 ns at this case and no single pole can lie within 10% of both.

Fix: the pole is taken at three bands, 0.1%, 0.3% and 1% of the small step, each as the slower edge's time over ln(1/band), and the three are averaged. A single pole gives the same tau at every band, so the fit is unchanged for a response that does not ring. The same run of the model bench at typ, slow, fast and skew now gives -11.9% to +11.4% (`signoff sim signoff/rhiba.toml model --corner typ,slow,fast,skew`, macro extraction).
