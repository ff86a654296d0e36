Design review
=============

The plan of rhiba was reviewed by reading before any circuit was simulated, and a second reading
added two cases (D1 and D2). Runs of the landed design outside CI found four more (F1 to F4), the
extracted netlists a fifth (E1), and the fit of the real-number model a sixth (M1). A run of
the signed-off release outside CI and a fresh clone found two more (S1 and S2), a reading of the
macro's plan two (H2 and H3), the macro's extraction one in the model's fit (M2), and a reading
of the sg13_hv variant's plan two more (H1 and H4). A reading of the plan for the drawn sg13_hv
macro and the trim-string shield found two more, listed in a table of their own. Each
finding below names the case that fails, how bad it is, the fix taken and the run that shows it. The last column says whether that run exists in this
release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Run exists
   * - R1
     - An NMOS sampling switch with its gate at vdd has 0.23 to 0.45 V of gate drive at 0.75 to
       0.85 V, below threshold at slow, so every 12 pF case ran with the 2 pF cut off.
     - breaks pm, settle, wake, cycle at 12 pF
     - Transmission gate (sg13_lv_nmos and sg13_lv_pmos) driven from the parameter sampling.
     - loop bench prints ron_ohm at every corner
     - yes
   * - R2
     - In power-down at fast the long NMOS leak tens of nA per square at zero gate drive, and
       with out near vss M6 sees the whole supply; about 200 to 320 nA in all.
     - breaks pd
     - Minimum-length NMOS feet gated by pd_b under M5, M7 and each bias leg, with matching feet
       in the diode legs; nbias to vss, PMOS gate lines and stage1 to vdd; out floats.
     - pd row at fast, pd_na from an operating point in power-down
     - yes
   * - R3
     - The floating output can sit anywhere at release; a bench that starts from vss only
       misses the case where leakage has pulled it to vdd.
     - risks wake, cycle
     - wake and cycle run from out at vss and at vdd and print both figures.
     - wake and cycle rows, two figures each
     - yes
   * - R4
     - Rz switches on stage1 (0.53 to 0.55 V at slow and cold) are under threshold for both
       halves of a transmission gate.
     - risks pm, loses Rz tracking
     - Branch reordered stage1, Cc, comp, Rz, out; PMOS switches at 0.75 to 0.85 V, their share at
       most 5% of Rz at slow and counted in Rz.
     - pm row at slow; row rz_tracking (Rz against R/8 at every code and corner)
     - yes
   * - R5
     - A start-up that keeps injecting 0.4 uA into a 4 uA reference moves itest by about 20% and
       leaves code 0 unable to reach nominal at fast.
     - risks trim at fast
     - Injector cut off by a short device driven to a rail, under 20 nA into the core at ff, 85 C.
     - trim row at fast; row injector, the injector's drain current 2.9 us after release
     - yes: trim row (-0.46% at fast) and row injector (about 5 fA at fast)
   * - R6
     - A trim row that reads itest at the code chosen from that same reading is within half a
       step by construction, however far off the real bias is.
     - row that cannot fail
     - error_pct is the reference current at the chosen code, from a second rhiba_trim held at
       v(xdut.degen); test copy of 20 um2 or more.
     - trim and trim_mismatch rows; test copy_off (reference 10% above the copy gives
       error_pct of 10%)
     - yes
   * - R7
     - A long pair at slow with vcm = 0.85 V leaves about 2 Ut across the pair, so the gain falls
       to about 51 dB.
     - breaks gain
     - Moderate pair length (2 um, 32 um2 a side), long M3/M4, cascoded M7. VGS1 came out at
       0.38 to 0.40 V at slow, under the planned window, but the margins behind it hold: the
       mirror node is 0.13 V above the pair's source and the tail has 0.37 V.
     - gain row at slow, vcm = 0.85 V (63.6 dB)
     - yes
   * - R8
     - A model pole taken from the loop-gain crossover is 13 to 55% slow.
     - breaks model
     - Pole from the 0.1% settling of a 10 mV closed-loop step, the slower of its two edges.
     - row model: -13.2% to +11.7%, extracted
     - yes
   * - R9
     - Default reltol of 1e-3 allows about 850 uV of node error against a 100 uV band.
     - risks settle, cycle, wake, model
     - reltol 1e-5 and 1 ns maximum step in the settle, cycle and wake decks.
     - one run at reltol 1e-6 outside CI (make tolerance), at typ and slow on the extracted netlists
     - yes: every settle, cycle and wake figure moved by 0.61% or less
   * - R10
     - I goes as 1/R^2 with R linear in the code, so steps grow towards the top code and ff with
       worst-case rppd needs nearly the top code.
     - risks trim
     - Base of about 41.9 unit weights: steps of 3.6% to 4.9% at every corner, range 0.74 to
       1.36 of the code 1000b current. With 5% steps a linear string reaches at most 0.732 to
       1.376, so the planned 0.70 is not reachable; the untrimmed spread at the CI corners
       (-12.1% to +15.4%) is inside the range. A residual above 5% is a failed part.
     - trim row and row trim_step at each corner; crossing runs at 27 C (make crossings)
     - yes: -0.97% for ss with best-case rppd, +1.50% for ff with worst-case rppd, extracted
   * - D1
     - A buffer whose bias never starts keeps its output still, so a final value taken from the
       end of its own transient makes wake_us, ready_us and error_uv pass.
     - a dead part passes wake, startup and cycle
     - The final value is the output of a separately solved live operating point at the same
       input, and each of these benches (and the supply transient) also prints end_mv, the
       distance of the output from the input at the end of the run, held under 10 mV by rows of
       the project's own.
     - rows wake_live, startup_live, cycle_live, supply_live
     - yes
   * - D2
     - The bench's load is cap_cmim, so at fast it shrinks by 10% along with Cc and the ratio
       CL/Cc never reaches its 12 pF value; the phase margin reads about 3 degrees high.
     - pm measured optimistic at fast
     - The bench's load capacitors take their area from the corner's cap_carea, so they measure
       10 pF and 2 pF at every corner while Cc follows the corner.
     - loop bench prints load_error_pct; row load of the project's own
     - yes
   * - F1
     - At 85 C and 1.08 V with vcm = 0.85 V the pair's source came within 0.136 V of stage1,
       under its 0.160 V VDSAT, and M6 had 0.23 V across it: 53.0 dB at ss, 53.9 dB at ff and
       49.6 dB at ss with code 15. The locked corners never pair hot with low supply.
     - breaks gain
     - Self-cascode pair halves (8/2 um under 32/0.5 um) and M6 at half its current density
       (24 units of 20/1 um, M3/M4 40/1 um).
     - row gain_hot (85 C, 1.08 V, every process corner): 66.97 dB worst, extracted
     - yes
   * - F2
     - The wake and cycle runs from vdd at slow fell back to a transient operating point that
       dropped the .ic, so out started at 0.417 V and R3 was untested there.
     - R3 untested at slow
     - The sampling capacitor is held at vss while the switch is open; every transient starts
       from a converged power-down operating point with out pinned, and prints start_mv.
     - rows wake_start and cycle_start: 0.95 mV worst, extracted
     - yes
   * - F3
     - rhiba_amp had a pd port that nothing inside it used; LVS compares ports.
     - breaks LVS
     - Port removed from the block and its instance.
     - LVS of rhiba_amp
     - yes
   * - F4
     - The injector row read the current of a schematic device name, which extraction renumbers.
     - row lost on extracted netlists
     - A bench copy of the injector held at the block's gate_p, sense and gate_n, read through a
       source of the bench.
     - row injector: 7.2 pA at fast, extracted
     - yes
   * - E1
     - On the extracted netlists operating points failed in the closed loop and in power-down at
       slow, and at the crossings (ss with best-case passives, ff cold at high supply, code 0 at
       slow) with out pinned at vss and in the live state, and fell back to a transient operating
       point. One pd figure read 118 uA because that fallback solved the circuit with pd low.
     - benches not starting where they claim
     - abstol 1e-11 A, itl1 300, rshunt 1e11 Ohm (3 nA of the pd figure), .nodeset of out at the
       input level in every closed-loop bench, transients started in power-down with out pinned,
       the 0.85 V operating point reached by a dc sweep, and the default sparse solver, which
       converged every case where KLU still fell back. The noise deck fails its figure when its
       operating point is not live.
     - every bench of the whole-buffer configuration and all 132 runs of make crossings, with no
       transient-fallback note
     - yes
   * - M1
     - The 0.1% settling times of the two edges of the 100 mV step differed by up to 73% (89 and
       154 ns at typ with 12 pF, extracted), because a tail of about 0.1% of the step, decaying
       over about 100 ns, sat at the edge of the band. A step at out reached nbias through the
       gates of the tail and sink units. No single-pole model agrees with both edges within 20%.
     - breaks model
     - 2.4 pF of cap_cmim from nbias to vss in rhiba_amp, three units drawn above the Miller
       capacitor. The tail falls to about 0.04% and the edges to 88.8 to 172.8 ns; wake-up at
       slow grows from 1.30 to 1.68 us.
     - row model: -13.2% to +11.7%, extracted
     - yes
   * - S1
     - At fs, 85 C and 1.08 V with best-case rppd and MIM and the input at 0.85 V, the open-loop
       gain on the extracted blocks was 59.95 dB at code 1000b and 57.2 dB at code 15. The fast
       NMOS pair raises its source while the slow PMOS lower the mirror node, which ss and ff
       never do together.
     - breaks gain at its worst corner
     - M3, M4 and M6 at two thirds of their current density (7.5 um fingers, M3/M4 60/1 um, M6
       24 units of 30/1 um). The lock gains the corner skew (fs, 1.08 V, 85 C, best case).
     - every row at skew in CI: gain 65.6 dB at code 1000b, macro extracted; codes 0 and 15
       at skew in make crossings (63.5 dB at code 15)
     - yes
   * - S2
     - On a fresh clone make typ stopped because build/gds/rhiba_bias.gds did not exist.
     - the main command fails on a fresh machine
     - typ, corners, trim, model, crossings, tolerance and datasheet depend on make layout, and
       the datasheet reruns a report older than what it simulates.
     - make typ on a fresh clone after the CI run of this release
     - yes
   * - H2
     - Supply straps on Metal5 across rhiba_amp would merge with the cap_cmim bottom plates (comp
       under Cc, vss under the nbias decoupling), and the top plates put stage1 and nbias on
       TopMetal1.
     - breaks the macro's LVS
     - vdd and vss as two rings around the blocks on Metal5 and TopMetal1, nothing of the top
       level over the arrays, Metal5 to TopMetal2 obstructed over them in the LEF.
     - DRC, LVS and LEF of signoff/rhiba_macro.toml
     - yes
   * - H3
     - The trim bench holds its second R string at v(xdut.degen); on the extracted macro an
       unlabelled net or an unnamed instance takes another name, and the trim rows lose
       error_pct.
     - breaks the trim rows once the macro is extracted
     - degen, nbias, pd_b and comp labelled in the top cell; instances named xamp, xbias and
       xtrim.
     - rows trim, trim_mismatch and untrimmed on the macro's extraction
     - yes
   * - M2
     - On the macro's extraction the row model read -21.1% at typ with 12 pF. The pole came from
       one 0.1% crossing of the slower 10 mV step, which moves by half a ring period as a ring
       peak passes the band (tau 17.6 ns on the extracted blocks, 14.9 ns on the macro).
     - breaks model
     - The pole averaged over the 0.1%, 0.3% and 1% bands, each the slower step's time over
       ln(1/band).
     - row model at typ, slow, fast and skew, macro extracted
     - yes
   * - H1
     - rhiba_hv with stage1 held at vss in power-down: M6 is off at release, M7 charges out, and
       out keeps rising after it passes inp, to about 1.2 V at typ and 1.27 V at slow by hand
       calculation, near the 1.32 V that the converter's reference node may see.
     - risks the 1.32 V ceiling on out
     - stage1 preset in power-down to a replica diode of M6 fed by about 20 nA, so M6 holds out
       at vss and conducts at once; M5 6 uA and M7 42 uA (I7/I5 = 7.0 against 6.45).
     - rows out_peak, out_peak_cycle and out_peak_startup of rhiba_hv: 1.09 V worst (slow,
       supply ramp), schematic
     - yes
   * - H4
     - The thick-oxide NMOS mirror of rhiba_hv at 16 um2 a device was estimated at 2.2 mV of
       offset, 2.3 mV in all, against 3 mV.
     - risks offset (stretch)
     - Not taken up by area: M3/M4 stay at the NMOS unit's density and length (7.5/2 um,
       15 um2), the pair is 60 um2 a side. A block run with a 46 um2 mirror gave 1.28 mV against
       1.54 mV.
     - row offset of rhiba_hv, 30 samples: 1.76 mV, schematic
     - yes

The drawn sg13_hv macro and the trim strings
--------------------------------------------

These two cases come from a reading of the plan for the drawn sg13_hv macro and the shield between
the trim strings. They keep that reading's numbers, so R1 and R2 here are not the R1 and R2 above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Run exists
   * - R1
     - R and Rz units interleaved with only a grounded metal line over the gap between them: the
       rppd bodies couple through their poly sidewalls, which a line above does not interrupt. In
       rhiba's first drawn trim block 49 fF from the Rz nodes to the R string moved degen by about
       300 uV at each output step, and the hv Rz string's body edges alone would give about 10 fF.
     - risks settle_fine of both variants
     - Both trim blocks redrawn with the Rz units in bands, a column of dummy rppd units on vss on
       either side of each band, and the two strings crossing each other only above and below the
       array. Coupling from comp, out and the Rz nodes to degen and the R string: 1.04 fF in
       rhiba_trim and 1.42 fF in rhiba_hv_trim, the bodies 0 fF by hand and the rest from each
       block's extraction.
     - row settle_fine on each macro's extraction at every corner: at most 286 ns for rhiba
       (slow, 479 ns with the first trim block) and 346 ns for rhiba_hv (slow)
     - yes
   * - R2
     - The largest trim step of rhiba_hv, 4.98% at slow on the schematic, reads the same on a
       capacitance-only extraction, while the wiring in series with each switch moves it.
     - risks the 5% trim step
     - Switch paths drawn with via arrays and a metal1 plate under each string node, 5 to 12 Ohm
       at slow for the R switches (61 to 108 Ohm as first drawn). The steps stayed within 5%, so
       the segments were not re-centred.
     - the step with the summed path resistances in a copy of the schematic, run by hand on the
       strings bench: 4.95% at slow (1110b to 1111b), 4.91% at typ and 4.84% at fast
     - yes, by hand
