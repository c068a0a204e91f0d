# hodxo datasheet

hodxo is a 76.8 MHz reference-oscillator macro for the PLL of an automotive radio chip, in IHP SG13G2 with sg13_hv devices. It runs an off-chip AlN-on-silicon MEMS resonator in series resonance between the sources of a cross-coupled NMOS pair and gives a CMOS clock to the PLL reference input. One constant-gm reference sets the start-up tail, the amplitude set-point and the pair's gate bias. The reference, the drain loads and the set-point resistor are all rppd, so gm RL tracks over process and temperature and the carrier and the clamp's headroom rest on ratios of like resistors. An amplitude loop (peak detector, OTA and PMOS steering pair) brings the tail down from its start-up value to the regulated one once the drain swing reaches the set-point. A clamp holds the OTA output at the edge of the steering range while the swing grows, so the loop takes over without a dead zone.

```
            vdd
   +---------+----------------------------------------------+
   |         |                                              |
 hodxo_bias  |      hodxo_core (drawn)                      |
   |  vgb ---+----> +------------------------+              |
   |  ibsq --+----> | hodxo_osc     dp, dn ---+--> hodxo_squarer --> clk --> PLL input
   |         |      | M1/M2 in own p-well     |              |
   |         |      | Cc, Rb, RL, CL, tails   |              |
   |         |      +--xp--------------xn-----+              |
   |         |         |  MEMS resonator   |                 |
   |         |         +--[Rm Lm Cm || C0]-+                 |
   |  iclamp, ibset, ibota, ibdet                            |
   +-------------> hodxo_ampctl <---- dp, dn                 |
                   peak detector, OTA, PMOS steering --> itail (tail master)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| xp, xn | analog | resonator pins, the sources of the pair |
| clk | output | CMOS clock into the PLL reference input |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 3.0 to 3.6 V |
| Temperature | -40 to 125 C |
| Resonator | Butterworth-Van Dyke branch at 76.8 MHz, Rm 200 ohm, unloaded Q 2000 (Lm 0.829 mH, Cm 5.18 fF), C0 1 pF, 0.5 pF of pad and bond capacitance from each pin to ground |
| Clock load | one sg13_hv inverter (2/0.45 um and 4/0.45 um) behind 100 ohm and 150 fF |
| Corners | tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 125 C, rppd and cmim wcs), ss_cold (ss, 3.0 V, -40 C, wcs), ff_cold (ff, 3.6 V, -40 C, bcs) |

## Performance

Every figure comes from the whole `signoff run signoff/hodxo.toml` that .ci/run made on a clean clone on 2026-12-25, started 22:15 UTC at commit 30f9ab4 (1873 s for `make` and `make test` on 8 cores, beside two power-up records) (SIGNOFF PASS), except the core_loop_gain row, which comes from `signoff run signoff/hodxo_core.toml` in the same run, and the row of the tail's frequency noise, which comes from `signoff sim signoff/hodxo.toml phasenoise` at each corner on 2026-12-25 from 20:20 UTC at commit ee0dd31 (doc/failure-tail-frequency-noise.md). The column "Source" says how each figure is made:

- extracted: ngspice on transistors, with hodxo_core as its Magic extraction (capacitance only, made lighter by layout/sim_netlist.py) and hodxo_bias and hodxo_ampctl as schematics;
- schematic: ngspice on the schematics alone;
- model: the Python model (package hodxo), fed by block runs on the same netlists at the same corner in the same run.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| core_loop_gain, core alone, tail 28.4 uA | at least 2.5 | extracted | 4.23 | 3.85 | 4.90 | 4.00 | met |
| loop_gain, start-up tail | at least 2.5 | extracted | 4.41 | 4.59 | 4.80 | 4.09 | met |
| kick_decay, motional branch removed (dB in 1 us) | at most -20 | extracted | -73.0 | -71.0 | -68.1 | -78.3 | met |
| kick_latch (mV) | at most 10 | extracted | 5.4e-4 | 6.5e-4 | 1.0e-4 | 2.0e-6 | met |
| startup_growth, de-Qed, 1 mV kick (dB in 2 us) | at least 40 | extracted | 67.3 | 66.7 | 62.9 | 68.2 | met |
| amp_loop_pm (deg) | at least 55 | model | 76.9 | 76.9 | 79.4 | 71.4 | met |
| amp_loop_overshoot, 10% step (%) | at most 10 | model | 0 | 0 | 0 | 0.86 | met |
| duty, tail held at 21.76 uA (%) | 45 to 55 | extracted | 49.64 | 49.44 | 49.47 | 49.78 | met |
| duty_mismatch, 20 samples at tt (%) | 45 to 55 | extracted | 48.51 to 51.38 | | | | met |
| pushing, 3.0 to 3.6 V (ppm) | at most 20 | extracted | 2.86 | 2.11 | 2.90 | 3.60 | met |
| phase_noise at 100 kHz (dBc/Hz) | at most -135 | model fed by .noise | -140.26 | -140.09 | -137.83 | -141.40 | met by the Leeson part alone |
| phase_noise with the tail's frequency noise, first model (dBc/Hz) | at most -135 | model fed by .noise | -131.45 | -137.39 | -129.23 | -132.11 | fails at tt, ss_cold and ff_cold |
| power, 3.3 V, 27 C (mW) | at most 6 | extracted | 4.01 | | | | met |
| phase_noise_1k, stretch (dBc/Hz) | at most -110 | model fed by .noise | -105.07 | -104.41 | -103.15 | -106.40 | missed, printed |
| startup_time, stretch (us) | at most 300 | model | 155.9 | 166.8 | 187.6 | 108.1 | met |
| model_agreement, tail held at 24 uA (%) | at most 10 | model and extracted | 0.10 | 2.79 | 0.11 | 0.15 | met |
| function_typ, function (MHz) | 69.12 to 84.48 | extracted | 74.26 | 73.57 | 73.54 | 74.81 | met |
| bias_start (uA) | at least 5 | schematic | 19.43 | 22.18 | 14.36 | 18.39 | met |

Every binding row is met at every corner except phase noise at 100 kHz, which fails at tt, ss_cold and ff_cold once the tail's frequency noise is counted (-129.23 dBc/Hz at ss_cold). The constant-gm reference's flicker reaches the tail above the amplitude loop's crossover (doc/failure-tail-frequency-noise.md). Of the two stretch rows, startup_time is met at every corner and phase_noise_1k is missed by 3.6 to 6.9 dB. At 1 kHz the Leeson term with a loaded Q near 870 lifts the floor by about 33 dB, and the flicker corner of 0.8 to 1.3 kHz adds 2.5 to 3.5 dB. The model does not yet hold the tail's noise turned into frequency noise (doc/design_review.rst, finding E3), so the 1 kHz figure is optimistic.

The least margin of the Leeson part of phase_noise is 2.83 dB at ss_cold, where the constant-gm current and the carrier are lowest. The carrier follows the square of that current, because the set-point, the loads and the reference are all rppd. At the resistor-type splits and the crossings the Leeson part of phase_noise stays at -137.1 dBc/Hz or better (doc/design_review.rst, section Crossings on the extraction).

The function rows run the whole macro from a supply ramp with the de-Qed resonator (Q = 50), whose pulling is 40 times that of the real one, so the clock runs near 74 MHz there. At full Q, Im(Zc) of 471 to 819 ohm at the regulated tail (pushing bench) pulls the carrier by -588 to -1024 ppm, a fixed offset that the PLL's division ratio must include.

The power bench starts the whole macro at the regulated point that its search found and runs it for 10 us. It shows that the macro holds that point, but in 10 us the loop can move the tail only by what the OTA's current allows, so the run cannot show an error of the searched point below about 3% of the tail (README, section Results). The power-up records below show the regulated tail on the whole macro within 1%.

## Model figures

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start-up tail, master (uA) | 38.53 | 43.80 | 28.47 | 36.57 |
| start-up tail over iclamp | 0.992 | 0.988 | 0.992 | 0.994 |
| regulated tail, master (uA) | 21.73 | 28.52 | 17.48 | 18.42 |
| start-up tail over regulated tail | 1.77 | 1.54 | 1.63 | 1.99 |
| regulated motional current (uA) | 351 | 422 | 257 | 327 |
| carrier power Po (uW) | 12.35 | 17.80 | 6.60 | 10.68 |
| 1 + F | 11.67 | 13.07 | 13.95 | 10.06 |
| loaded Q | 877 | 862 | 855 | 901 |
| flicker corner (Hz) | 1074 | 1263 | 761 | 1078 |
| amplitude-loop crossover (kHz) | 4.55 | 4.55 | 3.68 | 6.54 |
| settling to 1% after a 10% step (us) | 114 | 114 | 158 | 58 |
| detector gain (V/V) | 0.358 | 0.352 | 0.356 | 0.362 |
| OTA gm (uS) | 2.09 | 1.76 | 1.96 | 2.52 |
| V-to-I gain (uA/V, master) | -25.3 | -33.2 | -23.3 | -28.9 |
| mirror ratio, sink per master | 19.60 | 19.41 | 19.52 | 19.62 |
| core slope (V of drain swing per mA of sink current) | 1.59 | 1.62 | 1.63 | 1.52 |
| loop gain at the start-up tail, for the growth | 4.37 | 4.55 | 4.74 | 4.07 |
| growth from the thermal level (us) | 25.6 | 24.1 | 22.5 | 28.5 |
| dead time (us) | 0.97 | 0 | 0.99 | 1.60 |
| approach to 1% of the regulated tail (us) | 129.3 | 142.7 | 164.2 | 78.0 |
| amplitude law, slope and threshold (uA/uA, uA) | 18.2, 2.43 | 15.7, 1.57 | 16.8, 2.16 | 19.3, 1.51 |
| motional current at 24 uA, model and transient (uA) | 392.9, 393.3 | 351.1, 341.6 | 366.3, 366.8 | 434.6, 435.3 |

The model is the hodxo package:

- Amplitude against tail current is a current-limited law, A = S (Itail - Ith), through the held-tail transients at the regulated tail and at the start-up tail that the regulated-point search runs (hodxo/amplitude.py). The agreement bench holds the tail at 24 uA and runs a de-Qed transient there from a fixed first guess. 24 uA lies between those two tails at tt, ss_cold and ff_cold, and 16% below the regulated tail of ss_hot, where the law is extrapolated (doc/design_review.rst, finding E4).
- Phase noise is the zero-order Leeson model fed by .noise of the core at the regulated point (hodxo/phasenoise.py and the README).
- Pulling is p = -(omega0 Cm/2) Im(Zc) (hodxo/pulling.py).
- Full-Q start-up has three phases (hodxo/startup.py). The resonator grows with tau = (Q/omega0)(2/(A - 1)) from the thermal level sqrt(2(4kTRm + EMF)/(4 Rm Lm)) to the regulated motional current, where A is |Re(Zc)|/Rm at the start-up tail by AC and the EMF comes from .noise at that tail. In the dead time the OTA charges the capacitance at its output, with the current that the start-up error gives, from its level at zero swing to the edge where the V-to-I has moved the tail 1%. The control clamp holds that level at the edge, so this phase is short. The approach integrates the large-signal loop in time, with the measured V-to-I and OTA curves, until the tail stays within 1% of its regulated value.
- The amplitude loop multiplies the detector's gain, the OTA's gm into its output resistance and capacitance, the V-to-I gain, the mirror ratio and the core's slope, with the envelope pole at f0/2Q = 19.2 kHz and the detector's own pole (hodxo/amploop.py). The overshoot comes from a time response to a 10% step of the set-point, with the OTA's measured large-signal current.

## Area and supply current

hodxo_core (oscillator and squarer) takes 35,080 um2 in the same run (DRC clean in the kit's KLayout deck, LVS match). hodxo_bias and hodxo_ampctl are not drawn.

The power bench at tt runs the three blocks on separate supply sources of 3.3 V at the regulated point:

| Block | Supply current (uA) |
|---|---|
| hodxo_bias | 129.0 |
| hodxo_ampctl | 20.6 |
| hodxo_core, oscillator and squarer | 1060.9 |
| sum | 1210.6 (3.99 mW) |

The whole macro draws 4.01 mW in the same bench. The core's share holds the squarer, because both share one supply pin. hodxo_ampctl draws about 11 uA more than in the first design, for the replica of the steering pair and its bias.

## Curves

Each curve is drawn by doc/curves.py (`make curves`) from the run named in its footer.

![Phase noise](phase_noise.png)

The Leeson part of phase noise against offset at tt and at ss_cold, the corner with the least margin at 100 kHz. The tail's frequency noise is not in it.

![Zc against tail](zc_tail.png)

Re(Zc) and Im(Zc) of the core at 76.8 MHz against the held tail current, from the startmodel bench. The loop gain |Re(Zc)|/Rm reaches 2.5 at -500 ohm.

![Start-up](startup.png)

The model's full-Q start-up: growth of the motional current from its thermal level, the dead time and the loop's approach, with the OTA output and the tail.

![Amplitude loop](amploop.png)

Loop gain of the amplitude loop at full Q.

![Duty](duty.png)

Duty cycle of the 20 fixed-seed mismatch samples at tt, with the tail held at 21.76 uA.

![Layout](hodxo_core_layout.png)

hodxo_core as drawn by layout/hodxo_core.tcl.

## Power-up record

`make -j2 powerup` runs the whole macro from a 1 us supply ramp with the de-Qed resonator, at tt and at ss_cold, until the tail has held within 1% of its regulated value for 50 us or for at most 1 ms. It records the tail current, the drain swing envelope and the OTA output at the sign-off accuracy, and prints its CPU time per simulated microsecond (README, section Records outside CI).

The record at tt, started on 2026-12-25 at 19:29 UTC at commit 467268a, ended after 282 us of simulated time and 14,316 s of CPU (50.7 s per us). The record at ss_cold had not ended when this was written, after more than 250 min of CPU. A first pair, started at 15:43 UTC, was stopped after 153 min of CPU, when ngspice wrote nothing before the end of a run. The bench now writes the record so far every 10 us of simulated time (README, section Records outside CI).

![Power-up record](powerup.png)

| Figure at tt | Record | startmodel |
|---|---|---|
| regulated tail (uA, master) | 21.926 at the end | 21.731 (search) |
| tail within 1% of its own end value (us) | 173.5 | |
| tail within 1% of the searched value, settle_us (us) | 231.2 | 155.9 (growth 25.6, dead 1.0, approach 129.3) |
| time constant of the last approach (us) | 33 (100 to 150 us) | 35 (crossover 4.55 kHz) |
| overshoot, crossings of the searched value after 141 us | none, 0 | 0% |

- The loop takes over without ringing or a limit cycle. The tail falls from the clamp (38.9 uA) straight to its end value, and the ripple over the last 50 us is 0.16% of the tail.
- The macro regulates 0.9% above the tail that the held-tail search finds. The OTA's input offset at balance, 1.46 mV at tt, accounts for about 0.6% at the error slope of 11.2 mV/uA. So the record settles into the 1% band around the searched value only at 231 us, and within 1% of its own end value at 174 us.
- The de-Qed resonator grows within 2 us, so the record holds some 11 us of dead time (the OTA output climbs from 0 V to the edge of the steering range) where full Q holds 25.6 us of growth and at most 1.6 us of dead time. Its last approach has the time constant of the model's crossover, but the whole approach is some 30 us longer than startmodel's.

In the record the OTA output climbs at 25 to 140 mV/us between 2 and 10 us, faster than the OTA's 0.25 uA into 20 pF can give, which points to the clamp lifting it. No transistor run at full Q shows that the clamp has done so by the end of the growth, as startmodel takes it.

At ss_cold startmodel gives 22.5 us of growth, 1.0 us of dead time and 164.2 us of approach, 187.6 us in all. The de-Qed resonator grows some 40 times faster than the real one, so a record should settle near the dead time plus the approach after its first few microseconds.

## Crossings

The resistor-type splits take rhigh and rppd to opposite kit corner values at each locked corner, and the crossings pair fast devices with 3.0 V and 125 C, slow ones with 3.6 V and -40 C, and rppd against cmim. They were run outside CI on the final design with the core extracted (doc/design_review.rst, section Crossings on the extraction).

| Case | Runs | Result |
|---|---|---|
| rhigh and rppd at opposite kit corners, at each locked corner (8 splits) | loopgain, phasenoise, amploop, startmodel; pushing at ss_hot with rppd at bcs | loop_gain 4.04 to 4.97, the Leeson part of phase_noise -137.23 to -143.91 dBc/Hz, start-up tail 1.53 to 1.99 times the regulated one and 0.986 to 0.995 of iclamp, amp_loop_pm 71.3 to 79.5 deg, startup_time 103 to 188 us, pushing 7.20 ppm |
| ff, 3.0 V, 125 C; ss, 3.6 V, -40 C; rppd against cmim at ff_cold and ss_hot (6 crossings) | loopgain, kick, startup, biasstart, phasenoise; amploop and startmodel at four; pushing at two | every row run met, phase_noise by its Leeson part alone; loop_gain at least 3.86, the Leeson part of phase_noise -137.15 dBc/Hz or better, amp_loop_pm at least 68.8 deg, startup_time at most 185.6 us, pushing 2.01 and 7.25 ppm |

The splits ran on 2026-12-25 from 16:42 UTC, pushing at three cases from 17:10 UTC and the six crossings from 19:29 UTC. At tt with rhigh at bcs and rppd at wcs the first run gave no phasenoise, amploop or startmodel figure, because a held-tail run of the search stopped on a too small step at its first point. The bench now reruns such a run once with half the largest step (doc/failure-held-tail-first-step.md), and the split's run from 19:50 UTC gave -138.38 dBc/Hz for the Leeson part of phase_noise, a ratio of 1.70, 78.6 deg and 177.0 us. Before vgb moved to 1.3 V below vdd, pushing reached 73 ppm at ss_hot with rppd at bcs (doc/failure-pushing-rppd-bcs-hot.md). The first model of the tail's frequency noise ran at the four locked corners only, not at the splits and crossings.

## Not run

- hodxo_bias and hodxo_ampctl are not drawn, so every macro figure holds them as schematics with estimated wire loads (30 fF per route).
- The extraction is capacitance only. Wire resistance, the isolated p-well's junction capacitance and the poly bodies' capacitance are not simulated.
- ngspice has no periodic noise analysis, so the phase noise is an estimate from the core's linear .noise at the regulated point and the squarer's noise is not in it.
- The full-Q amplitude is taken equal to the de-Qed one at the same tail, since Rm is the same. No transistor run uses the full-Q resonator for the amplitude, and the amplitude law is a line through two held-tail runs (finding E4).
- The power-up records use the de-Qed resonator, so their growth is some 40 times faster than at full Q. A whole-macro run at full Q was not made. It would need some 10 ms, about 800,000 periods.
- duty, power, system and agreement were not run at the crossings, and pushing only at ff_hot_3v0 and at ss_hot with rppd at bcs.
