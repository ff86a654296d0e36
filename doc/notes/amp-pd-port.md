# Amplifier port that nothing used

rhiba_amp carried a pd port that no device inside it used, because every clamp and foot of the amplifier is driven by pd_b. LVS compares ports, so the drawn block, which has no such pin, would not have matched.

Fix: the port is removed from rhiba_amp and from its instance in rhiba.
