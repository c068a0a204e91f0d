Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the CPU time of the longest run) with a first-order model of Zc, Zneg = 2/gm - 2k ZL in parallel with Cp at 76.8 MHz. We fixed the plan for every finding below and eased no limit of the specification. A second reading of the plan gave three more cases (R1 to R3), which we checked by the shortest simulation that would show them.

Figures in the first three tables come from the whole ``signoff run signoff/hodxo.toml`` on the schematic that .ci/run made on a clean clone on 2026-12-25 from 03:07 UTC, before the core was drawn, unless a row names another run. The first cut itself was reviewed once built (S1 to S4 below). The serious findings were then tested again on the extracted core, and the crossings outside the locked corners close the section.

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
     - loopgain and kick, tail from hodxo_ampctl at zero swing, printed. At tt the tail master gets 33.78 uA, the loop gain is 4.41 and the kick decays by 73.8 dB. The corners of the README's run give at least 4.04 and 68.6 dB.
   * - D2
     - At a regulated 2 x 200 uA the motional current and Po are too small, and the noise floor lies above -135 dBc/Hz.
     - Serious
     - Regulate near 2 x 450 uA, a set-point amplitude of 0.26 V on the drains.
     - Superseded by S1. With the degenerated tails and the rhigh set-point, the regulated motional current is 316 to 359 uA over the four corners (Po 10.0 to 12.9 uW), and the Leeson part of phase_noise is met at every corner.
   * - D3
     - A set-point that moves as 1/(mu R) while the clamp does not leaves no regulated point at 125 C.
     - Serious
     - Set-point (ibset across a resistor) and clamp (iclamp) both come from the one constant-gm current.
     - pushing and power fail when no regulated point exists and print the OTA output. Every locked corner regulates at both supplies, with the OTA output between 1.19 and 1.75 V. The set-point is now ibset across an rhigh (S1), and a regulated point also exists at ff, 125 C (crossings below).
   * - D4
     - With vgb on vss, the pair's Vds moves 0.6 V from 3.0 to 3.6 V and moves Zc by 15 to 48 ppm.
     - Serious
     - vgb hangs a fixed drop below vdd in hodxo_bias (1.45 V in the first design, 1.3 V since doc/failure-pushing-rppd-bcs-hot.md), so the step falls on the tail sinks.
     - pushing prints the pair's Vds at both supplies, 1.787 V and 1.792 V at tt, with 2.20 ppm of pushing. The most is 4.05 ppm at ss_hot, after the tail degeneration was cut so that the sinks stay saturated at 3.0 V (doc/failure-pushing-sink-triode.md).
   * - D5
     - A whole-macro power run from a supply ramp cannot settle the amplitude loop in CI.
     - Serious
     - power is a command bench. It finds the regulated tail, starts the whole macro by .ic there and checks that the tail holds within 1% over 10 us.
     - power at tt draws 3.72 mW with the tail within 0.16% over the last 5 us, in 433 s of the README's run with every core busy.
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
     - loopgain prints Im(Zc), 455 ohm at tt and 777 ohm at ss_hot at the start-up tail. pushing gives 582 ohm at the regulated tail at tt and 796 ohm at ss_hot, and system runs at 74.41 MHz at tt.
   * - D9
     - rppd and cmim at opposite corners cut the stability margin at ff to 5.8%.
     - Moderate
     - Both splits join the crossings run outside CI.
     - The crossings below: loopgain, kick, startup, biasstart and phasenoise at ff_cold and ss_hot with the rppd and cmim corners split both ways. Every row is met, and the least loop gain of the split cases is 3.95 at ff_cold with cmim at wcs.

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
     - pushing prints the tail at both supplies. At tt it is 20.41 uA at 3.0 V and 19.86 uA at 3.6 V, so the set-point does move with the supply, while pushing stays at 2.20 ppm.
   * - R3
     - A discharged compensation capacitor with an NMOS V-to-I holds the tail off for tens of microseconds at power-up.
     - Held for the plan
     - The V-to-I is a PMOS steering pair fed by iclamp, so a low OTA output steers all of iclamp into itail. The slewing time of the OTA goes into the startup_time model.
     - system prints the OTA output 2 us after the ramp starts, 0.012 to 0.022 V at the four corners, so the whole clamp current flows. The startup_time model is not built yet and is listed as open.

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
     - phasenoise at every corner of the README's run: -140.11, -138.68, -140.30 and -141.16 dBc/Hz at tt, ss_hot, ss_cold and ff_cold, with 1 + F from 9.8 to 13.3 and Po from 9.96 to 13.17 uW. The tail sinks no longer rank among the three largest contributors. The fault short_set_point (RSET drawn 7.5 um long) fails the row at ss_hot.
   * - S2
     - duty holds the tail at 22.5 uA, a point that the circuit never reaches.
     - Moderate
     - duty states the regulated tail of tt (20.12 uA) in a .param, prints it as tail_ua at every corner and sample, and power at tt fails when the regulated tail it finds lies more than 2% from the stated value.
     - duty at every corner and sample; power at tt finds 20.115 uA. tests/test_regulation.py covers the comparison.
   * - S3
     - No transistor run shows the amplitude loop taking over after power-up, and the OTA slews for some 45 us from a discharged compensation capacitor.
     - Moderate
     - The start-up model adds the slewing time, and a power-up record runs the whole macro from a supply ramp at tt and ss_cold.
     - startmodel of the first amplitude control at every corner: growth 23 to 29 us and slewing 125 to 683 us, 154 to 706 us in all (stretch row startup_time, missed at ss_cold). The revised control is in finding E2. The power-up record at tt has ended and the one at ss_cold had not; doc/datasheet.md, section Power-up record, says where they stand.
   * - S4
     - The plan's F near 10 and regulated tail of 2 x 450 uA were assumptions that no bench measured, so phase_noise stood unbuilt while the rest closed.
     - Moderate
     - phase_noise is estimated and met on the schematic before hodxo_core is drawn, and every size of hodxo_osc and hodxo_squarer is settled with it.
     - phasenoise runs in CI at every corner from now on.

On the extracted core
---------------------

Once hodxo_core was drawn, we ran the test of each serious finding again with the core as its extraction (Magic, capacitance only, made lighter by layout/sim_netlist.py) and hodxo_bias and hodxo_ampctl as schematics. The figures come from the whole run of .ci/run on a clean clone on 2026-12-25 from 06:41 UTC. The run of 09:02 UTC that the README's results table names gave the same figures, with power taking 484 s beside two power-up records.

.. list-table::
   :header-rows: 1
   :widths: 5 15 35 45

   * - ID
     - Test
     - Schematic (03:07 UTC run)
     - Extracted core (06:41 UTC run)
   * - D1
     - loopgain, kick, coreloop
     - Loop gain 4.04 to 4.91, 4.41 at tt. The kick decays by at least 68.6 dB.
     - Loop gain 4.04 to 4.69, 4.34 at tt, at the same start-up tails. The kick decays by at least 67.8 dB (ss_cold). The core alone, with its tail held at 24.9 uA, gives 3.61 to 4.79 (core_loop_gain of signoff/hodxo_core.toml, least at ss_hot).
   * - D3
     - pushing, power
     - Every corner regulates at 3.0 and 3.6 V, OTA output 1.19 to 1.75 V.
     - Every corner regulates at 3.0 and 3.6 V, OTA output 1.15 to 1.70 V. power at tt finds the regulated tail at 20.73 uA with the OTA at 1.51 V.
   * - D4
     - pushing
     - Pair Vds 1.787 and 1.792 V at tt. Pushing 0.94 to 4.05 ppm, most at ss_hot.
     - Pair Vds 1.772 and 1.777 V at tt. Pushing 0.81 to 6.59 ppm, most at ss_hot, where Im(Zc) moves 5.3 ohm from 3.0 to 3.6 V.
   * - D5
     - power
     - 3.72 mW, tail within 0.16% over the last 5 us, 433 s with every core busy.
     - 3.82 mW, tail within 0.15% over the last 5 us, 416 s with every core busy.
   * - S1
     - phasenoise
     - -140.11, -138.68, -140.30 and -141.16 dBc/Hz at tt, ss_hot, ss_cold and ff_cold. 1 + F 9.8 to 13.3, Po 9.96 to 13.17 uW.
     - -139.67, -138.33, -139.88 and -140.65 dBc/Hz. 1 + F 10.2 to 13.7, Po 9.1 to 12.4 uW. The least margin is 3.3 dB at ss_hot.

Every finding still holds on the extraction. The wiring capacitance lowers the carrier frequency by about 0.3% (74.19 MHz at tt against 74.41) and raises the regulated tail at tt by 3%, so benches/duty.sp now holds 20.65 uA. The fault short_set_point still fails phase_noise in the same run.

Crossings on the schematic
--------------------------

The locked corners pair slow devices with 3.0 V and fast ones with 3.6 V, and move rppd and cmim together. We ran the shortest benches once, outside CI, at the crossings below, with the final sizes (600 ohm under each tail sink), on 2026-12-25 from 02:57 UTC. These runs are on the schematic, before the core was drawn. The section Crossings on the extraction repeats them on the final design. An earlier pass with 917 ohm under each sink also met every row. signoff/crossings.toml includes signoff/hodxo.toml and adds these corners, so each run is ``signoff sim signoff/crossings.toml BENCH --corner CROSSING``.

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
     - 3.92
     - -91.1
     - 3.8e-6
     - 71.0
     - 24.68
     - -139.60
     - -102.37
   * - ss_cold_3v6
     - 4.81
     - -68.6
     - 1.0e-5
     - 62.1
     - 12.51
     - -140.21
     - -105.89
   * - ff_cold_res_wcs
     - 4.97
     - -71.0
     - 2.9e-6
     - 61.4
     - 12.09
     - -139.72
     - -105.54
   * - ff_cold_cap_wcs
     - 3.95
     - -74.4
     - 7.3e-7
     - 67.8
     - 16.00
     - -141.21
     - -106.15
   * - ss_hot_res_bcs
     - 5.35
     - -103.2
     - 4.5e-6
     - 61.5
     - 25.61
     - -139.93
     - -102.44
   * - ss_hot_cap_bcs
     - 5.39
     - -77.6
     - 1.9e-5
     - 62.7
     - 19.28
     - -138.39
     - -102.06

Every row run is met at every crossing, phase_noise by its Leeson part alone, so nothing needed mending and no crossing stands in signoff/pending. The least margin of the Leeson part of phase_noise is at ss_hot with cmim at bcs, where 1 + F is 12.9 and Po 12.3 uW. The least loop gain is 3.92 at ff_hot_3v0. phase_noise_1k is missed at every crossing as at the locked corners. It is a stretch row and is printed, not met.

pushing at ff_hot_3v0 (ff, 125 C, the bench sets 3.0 V and 3.6 V itself) checks review finding D3 at the hot fast crossing. A regulated point exists at both supplies: the tail master settles at 20.39 uA at 3.0 V and 19.84 uA at 3.6 V, with the OTA output at 1.90 V and 2.10 V, and pushing is 1.96 ppm.

Start-up and the amplitude loop, first model
--------------------------------------------

This section holds the start-up model and the amplitude loop as they stood before the review of the drawn design. The section Amplitude control, revised replaces them.

S3 estimated 45 us of OTA slewing at 25 mV/us, the OTA's full 0.5 uA into 20 pF. The OTA's input pair is degenerated by 620 kohm, so at power-up it works in its linear range. The start-up error, the detected swing over the set-point with the tail at the clamp, is 146 to 158 mV at tt, ss_hot and ff_cold and 43 mV at ss_cold, where the start-up tail lies only 18% above the regulated one. The OTA then gives 163 to 211 nA, and 37 nA at ss_cold (startmodel of the first amplitude control). Its output ramps at 1.7 to 11.7 mV/us and reaches the regulated level after 125 to 683 us, so the start-up model counts that ramp rather than the 45 us estimate.

- startmodel at every corner gives 154 to 706 us. The stretch row startup_time (at most 300 us) is missed at ss_cold only, and gates nothing.
- amploop gives a phase margin of 80.0 to 86.7 degrees and no overshoot for a 10% step, with crossovers of 1.43 to 3.55 kHz below the plan's 4 kHz.
- A larger OTA gm would shorten the ramp in proportion. Tripling it would bring ss_cold near 250 us, but the model then puts the crossover at ff_cold at 9.7 kHz, half the envelope pole, with 63 degrees of margin and 6% overshoot, well past the plan's 4 kHz. startup_time is a stretch row, so we kept the OTA.
- The power-up record (`make powerup`) runs the whole macro from a supply ramp with the de-Qed resonator, on transistors. At the sign-off tolerance it needs more than 20 s of CPU per simulated microsecond, and its first runs at that tolerance had not ended when this was written.

Findings on the drawn design
----------------------------

The design with hodxo_core drawn and the model benches built was reviewed against its netlists, benches, model code and the logs of a whole run, with held-out runs on the extracted core at the crossings and at the resistor-type splits (E1 to E5). The rules written to answer E1 and E2 were then read once more against the figures of the drawn design, and four of them were replaced (P1 to P4). E3 and E4 concern the model and are not built yet.

Figures for the locked corners come from the whole run named in the README's results, and the splits and crossings from the runs of the section Crossings on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The set-point resistor RSET was rhigh while the bias resistor, the loads and the tail degeneration are rppd, so the carrier went as (rhigh/rppd)^2.8. With the two sheet resistances at opposite kit corner values the estimate reached -134.2 dBc/Hz at tt and -133.7 dBc/Hz at ss_hot, and at ss_cold with rppd at bcs the regulated tail came within 7% of the clamp.
     - Serious
     - RSET is an rppd of 20.4 kohm (1u x 78.5u), so the set-point is ibset times an rppd and the motional current follows the reference current. The OTA's degeneration is rppd too. The clamp rises to 2.3 times the reference current (MP3 and MPC3 at 92u), so that the start-up tail stays 1.5 to 2.0 times the regulated one. doc/failure-ampctl-carrier-floor.md keeps the first attempt, whose carrier fell below its floor at ss_cold.
     - phasenoise at every locked corner in CI: -140.26, -140.09, -137.83 and -141.40 dBc/Hz at tt, ss_hot, ss_cold and ff_cold, with the start-up tail 1.77, 1.54, 1.63 and 1.99 times the regulated one. At the eight splits the Leeson part of phase_noise is -137.23 to -143.91 dBc/Hz and the ratio 1.53 to 1.99.
   * - E2
     - At power-up the OTA output started near 0 V and crossed about 0.9 V before the steering pair moved the tail. At ss_cold the OTA gave 37 nA into 22 pF, a dead time of 523 us, and the tail settled within 1% only after 879 us.
     - Moderate
     - MCLAMP holds the OTA output at the edge of the steering range for as long as the detector reads below the set-point. Its level comes from a replica of the steering pair at a fifth of iclamp, with five times the rppd degeneration, whose reference side a servo holds at 1% of its tail. startmodel counts the growth, the dead time and the loop's approach from block runs.
     - startmodel at every locked corner: 155.9, 166.8, 187.6 and 108.1 us, with at most 1.6 us of dead time. At the splits 103 to 188 us. tests/test_startup.py works a dead time and an approach by hand. The power-up record at tt settles with no overshoot, within 1% of its end value after 174 us; the record at ss_cold had not ended (doc/datasheet.md, section Power-up record).
   * - E3
     - phase_noise leaves out the tail's noise turned into frequency noise through the slope of Im(Zc).
     - Serious
     - None chosen. With this term phase_noise fails at tt, ss_cold and ff_cold, -129.23 dBc/Hz at ss_cold (doc/failure-tail-frequency-noise.md).
     - None in CI; signoff/pending lists it.
   * - E4
     - model_agreement compares a line through two fitted held-tail runs with a third run between them, so it measures only the curvature between the fitted points.
     - Moderate
     - Not built yet. The amplitude law is still the line through the search's runs.
     - None yet. The agreement bench still holds 24 uA, which now lies 16% below the regulated tail of ss_hot.
   * - E5
     - The power bench's 10 us run of the whole macro starts at the searched point, so it cannot show a small error of that point.
     - Minor
     - The README and the datasheet say what the run shows. With the OTA's 2.09 uS and 20.0 pF and the V-to-I's 25.3 uA/V at tt, moving the tail by 1% in 10 us takes 8.2 mV of error, which the error slope of 11.2 mV/uA turns into 0.74 uA, 3.4% of the tail. The run cannot show a regulated-point error below about 3%.
     - The power-up record at tt: the whole macro regulates at 21.926 uA, 0.9% above the searched 21.731 uA, inside the 1% band from 231 us. The record at ss_cold had not ended.
   * - P1
     - A carrier window of 2 dB over corners and splits cannot be met with like components, whose carrier follows the reference current squared.
     - Replaced rule
     - A floor instead: Po at least the value that gives -137 dBc/Hz with each corner's own 1 + F and QL.
     - phasenoise at the locked corners and splits. The least is -137.23 dBc/Hz at ff_cold with rppd at wcs (Po 5.58 uW), and -137.83 dBc/Hz at ss_cold (Po 6.60 uW) among the locked corners.
   * - P2
     - A control node started at the edge is pulled back past it while the resonator grows, and a fixed floor cannot serve every corner.
     - Replaced rule
     - The clamp holds the node at a level from the replica for as long as the detector reads below the set-point, with at least 0.97 of iclamp.
     - The clamp run of each search: the start-up tail is 0.988 to 0.994 of iclamp at the locked corners and 0.986 to 0.995 at the splits.
   * - P3
     - A crossover floor of 3 kHz with 60 degrees at the fastest corner leaves no room for the spread of the OTA and V-to-I, 4.65:1 with the cmim corner in the first design.
     - Replaced rule
     - Gm G_VI/Ccomp spreads at most 3.8:1 over every corner and split, counting the cmim corner. The OTA runs at 0.25 uA with 150 kohm of rppd degeneration, so its Gm follows 1/gm of the pair and an rppd, not an rhigh.
     - amploop: crossovers of 3.66 to 7.52 kHz (2.05:1) over the locked corners, the splits and the crossings, cmim splits included, and phase margins of 68.8 to 79.5 degrees.
   * - P4
     - A 3 kHz floor does not settle within 300 us at the window's own limits.
     - Replaced rule
     - The slowest crossover is at least ln((r - 1)/0.01)/(2 pi (300 us - t_growth - 10 us)).
     - At ss_cold r = 1.63 and t_growth = 22.5 us ask for 2.46 kHz, and amploop gives 3.68 kHz. At ss_hot r = 1.54 and 24.1 us ask for 2.39 kHz against 4.55 kHz.

Amplitude control, revised
--------------------------

The revised loop keeps the detector, the OTA and the steering pair of the first design and changes the resistors and currents that set them.

- Set-point. RSET is an rppd of 20.4 kohm. With like resistors the carrier follows the square of the reference current, which is lowest at ss_cold, so the set-point was raised until Po there gave -137.8 dBc/Hz. The carrier at ss_hot is then 17.5 uW, more than it needs.
- Clamp. iclamp is 2.3 times the reference current. That keeps the start-up tail at least 1.5 times the regulated tail at ss_hot, the corner where the core needs the most tail for a given swing.
- Control clamp. While the swing is below the set-point the OTA sinks its whole 0.25 uA tail. MCLAMP, a follower from the servo node, sources it at the edge level, so the OTA output sits 2 to 5 mV above the edge and the steering pair sends 98.8 to 99.4% of iclamp into the tail. Above the set-point the OTA output rises into the steering range at once and MCLAMP turns off, 0.6 to 0.8 V below its gate.
- OTA. The input pair runs at 0.25 uA with 150 kohm of rppd in each source, Gm 1.76 to 2.52 uS over the locked corners. The 20 pF compensation stays. The crossover rose from 1.43 to 3.55 kHz to 3.68 to 6.54 kHz, so the approach takes 78 to 164 us.
- Pushing. The regulated tail at ss_hot rose from 24.78 to 28.65 uA, which brought the tail sinks close to triode at 3.0 V and 125 C. pushing there rose from 6.59 to 17.19 ppm, and to 73 ppm at ss_hot with rppd at bcs. vgb now hangs 1.3 V below vdd instead of 1.45 V, which gives the sinks 0.15 V of the pair's Vds (doc/failure-pushing-rppd-bcs-hot.md). pushing is 2.11 to 3.60 ppm at the locked corners and 2.01 to 7.25 ppm at the crossings.
- Headroom. At 3.0 V the common node of the steering pair reaches 2.8 V at the regulated point of ss_hot, so the cascoded iclamp source compresses by 9% there. This moves only the OTA output level, from 1.51 to 1.67 V between 3.0 and 3.6 V, and not the regulated tail, which the detector sets. A lower reference gate would relieve it but lets the reference side conduct 6% of iclamp at the clamp at ss_hot, where the master's drop leaves MCTL in triode (a trial with RLIFT at 50 kohm, not kept).

Crossings on the extraction
---------------------------

We ran the crossings again on the final design, with hodxo_core as its extraction and the revised amplitude control, outside CI. The resistor-type splits take rhigh and rppd to opposite kit corner values at each locked corner, and signoff/crossings.toml holds them as corners with ``params = {rsh_rhigh = ..., rsh_rppd = ...}``. Each run is ``signoff sim signoff/crossings.toml BENCH --corner CROSSING``. The splits ran from 16:42 UTC (the tt split with rhigh at bcs again from 19:50 UTC), pushing at three crossings from 17:10 UTC and the other crossings from 19:29 UTC on 2026-12-25. The circuits were those of the commit that the README's results name; only benches changed after these runs.

.. list-table::
   :header-rows: 1

   * - Split
     - rhigh, rppd (ohm/sq)
     - loop_gain
     - start-up tail (uA)
     - regulated tail (uA)
     - ratio
     - start-up over iclamp
     - Po (uW)
     - phase_noise (dBc/Hz)
     - phase_noise_1k (dBc/Hz)
     - crossover (kHz)
     - amp_loop_pm (deg)
     - overshoot (%)
     - startup_time (us)
     - dead time (us)
   * - tt_rhigh_bcs_rppd_wcs
     - 1020, 286
     - 4.76
     - 33.79
     - 19.94
     - 1.70
     - 0.992
     - 9.28
     - -138.38
     - -102.28
     - 3.95
     - 78.6
     - 0.00
     - 177.0
     - 1.27
   * - tt_rhigh_wcs_rppd_bcs
     - 1700, 234
     - 4.04
     - 44.64
     - 24.12
     - 1.85
     - 0.991
     - 17.13
     - -142.34
     - -107.90
     - 5.31
     - 74.8
     - 0.03
     - 135.6
     - 0.69
   * - ss_hot_rhigh_bcs
     - 1020, 286
     - 4.56
     - 43.80
     - 28.66
     - 1.53
     - 0.988
     - 18.24
     - -140.19
     - -103.20
     - 4.51
     - 77.0
     - 0.00
     - 168.2
     - 0.00
   * - ss_hot_rppd_bcs
     - 1700, 234
     - 4.97
     - 57.84
     - 34.55
     - 1.67
     - 0.986
     - 32.90
     - -143.91
     - -108.74
     - 6.12
     - 72.5
     - 0.46
     - 103.1
     - 0.00
   * - ss_cold_rhigh_bcs
     - 1020, 286
     - 4.78
     - 28.47
     - 17.54
     - 1.62
     - 0.992
     - 6.71
     - -137.90
     - -102.17
     - 3.66
     - 79.5
     - 0.00
     - 188.2
     - 1.00
   * - ss_cold_rppd_bcs
     - 1700, 234
     - 4.11
     - 37.83
     - 21.26
     - 1.78
     - 0.991
     - 12.51
     - -141.89
     - -107.75
     - 5.10
     - 75.3
     - 0.01
     - 142.2
     - 0.41
   * - ff_cold_rppd_wcs
     - 1020, 286
     - 4.95
     - 27.66
     - 15.03
     - 1.84
     - 0.995
     - 5.58
     - -137.23
     - -101.66
     - 4.97
     - 75.7
     - 0.00
     - 138.7
     - 2.42
   * - ff_cold_rhigh_wcs
     - 1700, 234
     - 4.11
     - 36.57
     - 18.35
     - 1.99
     - 0.994
     - 10.52
     - -141.35
     - -107.32
     - 6.56
     - 71.3
     - 0.89
     - 107.7
     - 1.60

- Every split regulates, with the start-up tail 1.53 to 1.99 times the regulated one and 0.986 to 0.995 of iclamp at the clamp. The Leeson part of phase_noise is -137.23 dBc/Hz or better, least at ff_cold with rppd at wcs (Po 5.58 uW), so the floor of P1 holds at every split.
- The crossover spreads from 3.66 to 6.56 kHz, 1.79:1, with at least 71.3 degrees of phase margin, and startup_time is 103 to 188 us.
- At tt with rhigh at bcs and rppd at wcs, the run from 16:42 UTC gave no phasenoise, amploop or startmodel figure: a held-tail run of the search stopped on a too small step at its first point. The bench now reruns such a run once with half the largest step (doc/failure-held-tail-first-step.md). The row of this split comes from ``signoff sim signoff/crossings.toml phasenoise amploop startmodel --corner tt_rhigh_bcs_rppd_wcs``, run from 19:50 UTC with that rerun, and its loop_gain from the run of 19:29 UTC.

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
     - amp_loop_pm (deg)
     - startup_time (us)
     - pushing (ppm)
   * - ff_hot_3v0
     - 3.86
     - -88.8
     - 1.5e-4
     - 72.2
     - 28.38
     - -143.75
     - -107.55
     - 68.8
     - 132.0
     - 2.01
   * - ss_cold_3v6
     - 4.80
     - -68.1
     - 2.4e-5
     - 63.1
     - 14.39
     - -137.72
     - -103.01
     - 79.1
     - 185.6
     - not run
   * - ff_cold_res_wcs
     - 4.98
     - -70.3
     - 3.1e-6
     - 62.4
     - 13.91
     - -137.15
     - -102.55
     - not run
     - not run
     - not run
   * - ff_cold_cap_wcs
     - 3.99
     - -73.6
     - 8.5e-7
     - 68.6
     - 18.39
     - -141.47
     - -106.60
     - 75.1
     - 140.9
     - not run
   * - ss_hot_res_bcs
     - 4.93
     - -93.2
     - 6.6e-4
     - 65.8
     - 29.45
     - -143.97
     - -107.49
     - not run
     - not run
     - 7.25
   * - ss_hot_cap_bcs
     - 5.02
     - -75.3
     - 6.7e-4
     - 65.5
     - 22.18
     - -139.76
     - -103.89
     - 72.8
     - 119.6
     - not run

- Every row run is met at every crossing, phase_noise by its Leeson part alone. The least loop gain is 3.86 at ff_hot_3v0, the least Leeson part of phase_noise -137.15 dBc/Hz (ff_cold with rppd at wcs), and the least phase margin 68.8 degrees at ff_hot_3v0, the fastest loop (7.52 kHz, 2.2% overshoot). Over the locked corners, the splits and these crossings the crossover spreads from 3.66 to 7.52 kHz, 2.05:1, within the 3.8:1 of P3.
- The columns up to startup_time come from ``signoff sim signoff/crossings.toml loopgain kick startup biasstart phasenoise`` at the six crossings and ``amploop startmodel`` at four, run on 2026-12-25 from 19:29 UTC on the final design. The pushing column comes from runs from 17:10 UTC, after vgb moved. Before that change, pushing at ss_hot_res_bcs was 73.31 ppm and at ss_hot_rppd_bcs 72.24 ppm (doc/failure-pushing-rppd-bcs-hot.md), and ff_hot_3v0 gave 0.69 ppm.
- duty, power, system and agreement were not run at the crossings, nor the first model of the tail's frequency noise.
