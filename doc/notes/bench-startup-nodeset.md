# Start-up bench: nodesets became starting values

The supply-ramp bench (benches/startup.sp) starts its transient with uic, so that every node begins at 0 V with the supply, and it keeps `.nodeset v(out)=0.8` for the live operating point that gives its final value. ngspice takes a node's nodeset as its starting value in a uic transient, so out began each run at 0.8 V while the supply was still at 0 V. This came to light when rhiba_hv's decks gained nodesets of pbias and pamp 1.1 V below the supply (hv-crossing-operating-point.md): the supply-ramp runs at ff, -20 C and 3.63 V and at ss, -20 C with code 0 then stopped at 10 ps with "timestep too small" on inp, with those gate lines starting 2.5 V above a supply at 0 V.

Fix: `.ic v(out)=0` in the bench, and `.ic v(xdut.pbias)=0 v(xdut.pamp)=0` in its rhiba_hv branch. An .ic does not touch the operating point, which still starts from the nodesets. With out starting at 0 V, rhiba's start-up at slow is 0.93 us (0.91 us from 0.8 V), and rhiba_hv's at slow 0.90 us with out_peak_startup at 1.095 V (`signoff sim signoff/rhiba.toml startup` and `signoff sim signoff/rhiba_hv.toml startup`, on the extracted macros).
