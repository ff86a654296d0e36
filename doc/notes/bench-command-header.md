# Command benches that ran with the switch open only

The trim, drift and model benches write their own decks, which included the corner's header from signoff before the bench fixture. The fixture holds `.param sampling=0` as a default for decks run by hand, and ngspice keeps the last definition of a parameter, so every run of these benches had the sampling switch open, also where the corner asked for it closed. The model bench showed it first: its sampling=1 runs printed exactly the figures of its sampling=0 runs.

Fix: the command benches include the header after the fixture, so the corner's parameters win. A test of trim::deck and one of model::deck hold that order. The trim and drift figures read the reference current, which does not depend on the switch, and did not move.
