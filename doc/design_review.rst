Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the CPU time of the longest run) with a first-order model of Zc, Zneg = 2/gm - 2k ZL in parallel with Cp at 76.8 MHz. We fixed the plan for every finding below and eased no limit of the specification. A second reading of the plan gave three more cases (R1 to R3), which we checked by the shortest simulation that would show them.

Figures below come from the whole ``signoff run signoff/hodxo.toml`` on the schematic that the README's results table names, unless a row names another run. The first cut itself was reviewed once built (S1 to S4 below), and the crossings outside the locked corners close the section.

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
     - Superseded by S1. With the degenerated tails and the rhigh set-point, the regulated motional current is 316 to 359 uA over the four corners (Po 10.0 to 12.9 uW), and phase_noise is met at every corner.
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
     - tests/test_phasenoise.py: gm 3 mS gives QL 461.5 (2000 x 200/866.7), which the finding rounds to 464. phasenoise prints QL from the regulated gm, 808 to 876 at the four corners.
   * - D8
     - An Im(Zc) of 1568 ohm pulls the de-Qed system run to 69.5 MHz.
     - Moderate
     - Im(Zc) at most 1000 ohm at the regulated tail.
     - loopgain prints Im(Zc), 461 ohm at tt and 677 ohm at ss_hot at the start-up tail. pushing gives 626 ohm at the regulated tail at tt, and system runs at 74.42 MHz at tt.
   * - D9
     - rppd and cmim at opposite corners cut the stability margin at ff to 5.8%.
     - Moderate
     - Both splits join the crossings run outside CI.
     - The crossings below: loopgain, kick, startup, biasstart and phasenoise at ff_cold and ss_hot with the rppd and cmim corners split both ways. Every row is met, the least loop gain is 3.95 at ff_cold with cmim at wcs.

Findings on the first cut
-------------------------

The first cut was reviewed once it met every transistor row, with the tail held at the regulated currents of its own searches. These findings led to the redesign of the tails and the set-point described in doc/failure-core-phase-noise.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the tail at its regulated current, 1 + F is 17.3 at tt and 21.2 at ss_cold, and Po falls from 8.8 to 4.7 uW, so phase_noise is about -137 dBc/Hz at tt and -134 dBc/Hz at ss_cold against -135. The tail sinks give half of the EMF at tt.
     - Serious
     - Each tail sink gets 600 ohm of rppd degeneration (12 kohm under the master, so the mirror ratio holds). The set-point resistor becomes an rhigh of 18.3 kohm, which raises the carrier and evens it out over corners, and RLIFT rises to 77.6 kohm to keep the V-to-I in range.
     - phasenoise at every corner: PN_FIGURES
   * - S2
     - duty holds the tail at 22.5 uA, a point that the circuit never reaches.
     - Moderate
     - duty states the regulated tail of tt (20.09 uA) in a .param, prints it as tail_ua at every corner and sample, and power at tt fails when the regulated tail it finds lies more than 2% from the stated value.
     - duty at every corner and sample; power at tt finds 20.089 uA. tests/test_regulation.py covers the comparison.
   * - S3
     - No transistor run shows the amplitude loop taking over after power-up, and the OTA slews for some 45 us from a discharged compensation capacitor.
     - Moderate
     - The start-up model adds the slewing time, and a power-up record runs the whole macro from a supply ramp at tt and ss_cold.
     - Not built yet: startmodel and the power-up record come with the model and are listed in signoff/pending.
   * - S4
     - The plan's F near 10 and regulated tail of 2 x 450 uA were assumptions that no bench measured, so phase_noise stood unbuilt while the rest closed.
     - Moderate
     - phase_noise is estimated and met on the schematic before hodxo_core is drawn, and every size of hodxo_osc and hodxo_squarer is settled with it.
     - phasenoise runs in CI at every corner from now on.

Crossings
---------

The locked corners pair slow devices with 3.0 V and fast ones with 3.6 V, and move rppd and cmim together. We ran the shortest benches once, outside CI, at the crossings below, with the final sizes. signoff/crossings.toml includes signoff/hodxo.toml and adds these corners, so each run is ``signoff sim signoff/crossings.toml BENCH --corner CROSSING``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - rppd, cmim
   * - ff_hot_3v0
     - ff, 3.0 V, 125 C
     - bcs, bcs
   * - ss_cold_3v6
     - ss, 3.6 V, -40 C
     - wcs, wcs
   * - ff_cold_res_wcs
     - ff, 3.6 V, -40 C
     - wcs, bcs
   * - ff_cold_cap_wcs
     - ff, 3.6 V, -40 C
     - bcs, wcs
   * - ss_hot_res_bcs
     - ss, 3.0 V, 125 C
     - bcs, wcs
   * - ss_hot_cap_bcs
     - ss, 3.0 V, 125 C
     - wcs, bcs

.. list-table::
   :header-rows: 1

   * - Crossing
     - loop_gain
     - kick_decay (dB)
     - kick_latch (mV)
     - startup_growth (dB)
     - bias_start (uA)
     - phase_noise (dBc/Hz)
     - phase_noise_1k (dBc/Hz)
   * - ff_hot_3v0
     - 4.93
     - -101.3
     - 6.2e-6
     - 65.2
     - 24.68
     - -139.79
     - -102.60
   * - ss_cold_3v6
     - 4.81
     - -68.6
     - 7.9e-6
     - 62.2
     - 12.51
     - -140.55
     - -106.25
   * - ff_cold_res_wcs
     - 4.97
     - -71.0
     - 2.2e-6
     - 61.4
     - 12.09
     - -140.04
     - -105.88
   * - ff_cold_cap_wcs
     - 3.95
     - -74.4
     - 5.8e-7
     - 67.8
     - 16.00
     - -141.48
     - -106.44
   * - ss_hot_res_bcs
     - 5.16
     - -103.9
     - 4.4e-6
     - 60.2
     - 25.61
     - -139.98
     - -102.56
   * - ss_hot_cap_bcs
     - 7.37
     - -84.4
     - 2.9e-6
     - 52.5
     - 19.28
     - -138.54
     - -102.26

Every row is met at every crossing, so nothing needed mending and no crossing stands in signoff/pending. The least phase-noise margin is at ss_hot with cmim at bcs, where 1 + F is 12.3 and Po 12.1 uW. phase_noise_1k is missed at every crossing as at the locked corners. It is a stretch row and is printed, not met.

pushing at ff_hot_3v0 (ff, 125 C, the bench sets 3.0 V and 3.6 V itself) checks review finding D3 at the hot fast crossing. A regulated point exists at both supplies: the tail master settles at 20.36 uA at 3.0 V and 19.87 uA at 3.6 V, with the OTA output at 1.90 V and 2.10 V, and pushing is 1.85 ppm.
