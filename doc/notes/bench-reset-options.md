# Tight tolerance lost on reset

The wake and cycle decks set reltol to 1e-5 once, before a loop that runs the transient from out at vss and at vdd. Each pass starts with alterparam and reset, and reset restores the options of the deck, so both transients ran at the configuration's 1e-4 while the deck claimed 1e-5.

Fix: the option is set inside the loop, after reset. The figures moved by less than 0.1% (wake at slow 1.0784 us before, 1.0783 us after; cycle within 0.1 uV).
