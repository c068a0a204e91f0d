Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the CPU time of the longest run) with a first-order model of Zc, Zneg = 2/gm - 2k ZL in parallel with Cp at 76.8 MHz. We fixed the plan for every finding below and eased no limit of the specification. A second reading of the plan gave three more cases (R1 to R3), which we checked by the shortest simulation that would show them.

Figures below come from the whole ``signoff run signoff/hodxo.toml`` on the schematic that the README's results table names, unless a row names another run. The crossings outside the locked corners and the rppd/cmim splits are not run yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A start-up tail of 2 x 350 uA with gm 3 to 5 mS, bounded by nothing built, gives no RL, CL and k with a loop gain of 3 at ss_hot and a stable kick at ff_cold.
     - Serious
     - The start-up tail is iclamp from the constant-gm reference, mirrored x20 into each tail, and the pair runs at the multiplier's current density with the same rppd as RL, so gm RL tracks.
     - loopgain and kick, tail from hodxo_ampctl at zero swing, printed. At tt the tail master gets 33.78 uA, the loop gain is 4.49 and the kick decays by 74 dB. The corners of the README's run give at least 4.14 and 68.6 dB.
   * - D2
     - At a regulated 2 x 200 uA the motional current and Po are too small, and the noise floor lies above -135 dBc/Hz.
     - Serious
     - Regulate near 2 x 450 uA, a set-point amplitude of 0.26 V on the drains.
     - The power search at tt regulates at 16.95 uA into the master, 2 x 339 uA and so below the 2 x 450 uA of the fix, yet with a motional current of 296 uA in the de-Qed resonator, the current the fix aimed at. Whether this meets -135 dBc/Hz is open until the phase-noise bench and model are built.
   * - D3
     - A set-point that moves as 1/(mu R) while the clamp does not leaves no regulated point at 125 C.
     - Serious
     - Set-point (ibset across an rppd) and clamp (iclamp) both come from the one constant-gm current.
     - pushing and power fail when no regulated point exists and print the OTA output. Every locked corner regulates, with the OTA output between 1.06 and 1.16 V.
   * - D4
     - With vgb on vss, the pair's Vds moves 0.6 V from 3.0 to 3.6 V and moves Zc by 15 to 48 ppm.
     - Serious
     - vgb hangs 1.45 V below vdd in hodxo_bias, so the step falls on the tail sinks.
     - pushing prints the pair's Vds at both supplies, 1.817 V and 1.821 V at tt, with 0.65 ppm of pushing.
   * - D5
     - A whole-macro power run from a supply ramp cannot settle the amplitude loop in CI.
     - Serious
     - power is a command bench. It finds the regulated tail, starts the whole macro by .ic there and checks that the tail holds within 1% over 10 us.
     - power at tt draws 3.41 mW with the tail within 0.14% over the last 5 us, in 331 s of the README's run.
   * - D6
     - Growth measured on the pin swing lets a growing 213 MHz mode pass.
     - Moderate
     - Growth is taken on the fundamental, with no figure when the period leaves 11.8 to 14.5 ns.
     - tests/test_waveform.py (213 MHz fails, 76.8 MHz passes, flat fails) and the startup bench
   * - D7
     - The Leeson term with unloaded Q understates phase noise.
     - Moderate
     - QL = Q Rm/(Rm + 2/gm) from the regulated gm.
     - Not built yet: the model test with gm 3 mS giving QL 464 comes with the model.
   * - D8
     - An Im(Zc) of 1568 ohm pulls the de-Qed system run to 69.5 MHz.
     - Moderate
     - Im(Zc) at most 1000 ohm at the regulated tail.
     - loopgain prints Im(Zc), 461 ohm at tt and 677 ohm at ss_hot at the start-up tail. pushing gives 626 ohm at the regulated tail at tt, and system runs at 74.42 MHz at tt.
   * - D9
     - rppd and cmim at opposite corners cut the stability margin at ff to 5.8%.
     - Moderate
     - Both splits join the crossings run outside CI.
     - Not run yet: the crossings follow with the corners.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Result
     - Fix
     - Covered by
   * - R1
     - With the pair's bulk on the substrate, VSB rises about 0.5 V from 3.0 to 3.6 V, so Vth and Zc move with the supply.
     - Held in part
     - The pair sits in its own isolated p-well (isolbox), tied to xp and xn through two equal 54 kohm rhigh resistors, so VSB stays near zero.
     - AC runs of hodxo_osc alone at tt, tail held at 33.75 uA, vgb from a bench source at vdd - 1.4 V (made for this case, decks not kept). With the well on the sources Im(Zc) moves 4.4 ohm from 3.3 to 3.6 V. With the bulk on vss it moves 8.2 ohm and no operating point is found at 3.0 V. The loop gain rises rather than falls with the bulk on vss (5.24 against 4.61 at 3.3 V), so that half of the case did not hold. pushing covers the fixed core at every corner.
   * - R2
     - A pushing bench that searches the regulated tail once and uses it at both supplies hides the set-point's own supply dependence.
     - Held
     - pushing searches the regulated tail separately at 3.0 and 3.6 V, each with hodxo_bias and hodxo_ampctl on that supply and that supply's vgb, to 0.1%.
     - pushing prints the tail at both supplies. At tt it is 17.52 uA at 3.0 V and 16.44 uA at 3.6 V, so the set-point does move with the supply, while pushing stays at 0.65 ppm.
   * - R3
     - A discharged compensation capacitor with an NMOS V-to-I holds the tail off for tens of microseconds at power-up.
     - Held for the plan
     - The V-to-I is a PMOS steering pair fed by iclamp, so a low OTA output steers all of iclamp into itail. The slewing time of the OTA goes into the startup_time model.
     - system prints the OTA output 2 us after the ramp starts, 0.011 to 0.021 V at the four corners, so the whole clamp current flows. The startup_time model is not built yet and is listed as open.
