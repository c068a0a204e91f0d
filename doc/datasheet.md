# hodxo datasheet

hodxo is a 76.8 MHz reference-oscillator macro for the PLL of an automotive radio chip, in IHP SG13G2 with sg13_hv devices. It runs an off-chip AlN-on-silicon MEMS resonator in series resonance between the sources of a cross-coupled NMOS pair and gives a CMOS clock to the PLL reference input. One constant-gm reference sets the start-up tail, the amplitude set-point and the pair's gate bias, so gm RL and the regulated carrier hold over process and temperature. An amplitude loop (peak detector, OTA and PMOS steering pair) brings the tail down from its start-up value to the regulated one once the drain swing reaches the set-point.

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

Every figure comes from the whole `signoff run signoff/hodxo.toml` that .ci/run made on a clean clone on 2026-12-25, started 09:02 UTC at commit 04f6d16 (SIGNOFF PASS), except the core_loop_gain row, which comes from `signoff run signoff/hodxo_core.toml` in the same run. The column "Source" says how each figure is made:

- extracted: ngspice on transistors, with hodxo_core as its Magic extraction (capacitance only, made lighter by layout/sim_netlist.py) and hodxo_bias and hodxo_ampctl as schematics;
- schematic: ngspice on the schematics alone;
- model: the Python model (package hodxo), fed by block runs on the same netlists at the same corner in the same run.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| core_loop_gain, core alone, tail 24.9 uA | at least 2.5 | extracted | 4.10 | 3.61 | 4.79 | 3.92 |
| loop_gain, start-up tail | at least 2.5 | extracted | 4.34 | 4.67 | 4.69 | 4.04 |
| kick_decay, motional branch removed (dB in 1 us) | at most -20 | extracted | -72.9 | -71.4 | -67.8 | -78.1 |
| kick_latch (mV) | at most 10 | extracted | 5.4e-4 | 4.9e-4 | 6.4e-5 | 2.6e-6 |
| startup_growth, de-Qed, 1 mV kick (dB in 2 us) | at least 40 | extracted | 66.5 | 64.5 | 62.1 | 67.4 |
| amp_loop_pm (deg) | at least 55 | model | 83.1 | 82.7 | 86.7 | 80.0 |
| amp_loop_overshoot, 10% step (%) | at most 10 | model | 0 | 0 | 0 | 0 |
| duty, tail held at 20.65 uA (%) | 45 to 55 | extracted | 49.64 | 49.45 | 49.47 | 49.78 |
| duty_mismatch, 20 samples at tt (%) | 45 to 55 | extracted | 48.51 to 51.37 | | | |
| pushing, 3.0 to 3.6 V (ppm) | at most 20 | extracted | 2.36 | 6.59 | 0.81 | 3.57 |
| phase_noise at 100 kHz (dBc/Hz) | at most -135 | model fed by .noise | -139.67 | -138.33 | -139.88 | -140.65 |
| power, 3.3 V, 27 C (mW) | at most 6 | extracted | 3.82 | | | |
| phase_noise_1k, stretch (dBc/Hz) | at most -110 | model fed by .noise | -104.37 | -102.31 | -105.65 | -105.49 |
| startup_time, stretch (us) | at most 300 | model | 206 | 237 | 706 | 154 |
| model_agreement (%) | at most 10 | model and extracted | 0.15 | 0.67 | 0.01 | 0.18 |
| function_typ, function (MHz) | 69.12 to 84.48 | extracted | 74.19 | 73.42 | 73.47 | 74.77 |
| bias_start (uA) | at least 5 | schematic | 16.89 | 19.28 | 12.48 | 16.00 |

Every binding row is met at every corner. The two stretch rows are missed and gate nothing:

- phase_noise_1k misses by 4.3 to 7.7 dB. At 1 kHz the Leeson term with a loaded Q near 860 lifts the floor by about 33 dB, and the flicker corner of 0.8 to 1.3 kHz adds 2.5 to 3.5 dB.
- startup_time misses at ss_cold with 706 us. The model of that run counted the OTA's ramp from a discharged capacitor to its regulated output. The present model counts the growth, the dead time before the steering pair moves the tail and the loop's approach. A run of the startmodel bench alone on the same circuit gives 879 us at ss_cold (24, 523 and 332 us) and 361 us at tt (26, 98 and 237 us), so the row is missed at tt as well. At ss_cold the start-up tail lies only 18% above the regulated one, so the swing exceeds the set-point by just 43 mV and the OTA charges its 22 pF with 37 nA from 0.039 V to the edge of the steering range at 0.925 V. A clamp that held the OTA output at that edge during the growth would remove most of the dead time.

The function rows run the whole macro from a supply ramp with the de-Qed resonator (Q = 50), whose pulling is 40 times that of the real one, so the clock runs near 74 MHz there. At full Q, Im(Zc) of 484 to 858 ohm at the regulated tail (pushing bench) pulls the carrier by -605 to -1072 ppm, a fixed offset that the PLL's division ratio must include.

## Model figures

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| regulated tail, master (uA) | 20.71 | 24.78 | 21.23 | 17.23 |
| regulated motional current (uA) | 331 | 353 | 319 | 302 |
| carrier power Po (uW) | 10.98 | 12.44 | 10.16 | 9.14 |
| 1 + F | 11.79 | 13.47 | 13.69 | 10.16 |
| loaded Q | 862 | 820 | 910 | 880 |
| flicker corner (Hz) | 1070 | 1250 | 765 | 1073 |
| amplitude-loop crossover (kHz) | 2.51 | 2.63 | 1.43 | 3.55 |
| settling to 1% after a 10% step (us) | 251 | 239 | 468 | 163 |
| detector gain (V/V) | 0.355 | 0.342 | 0.366 | 0.357 |
| OTA gm (uS) | 1.17 | 1.13 | 0.85 | 1.36 |
| V-to-I gain (uA/V, master) | -24.5 | -30.4 | -20.1 | -28.1 |
| mirror ratio, sink per master | 19.58 | 19.25 | 19.44 | 19.62 |
| core slope (V of drain swing per mA of sink current) | 1.60 | 1.63 | 1.63 | 1.53 |
| loop gain at the start-up tail, for the growth | 4.29 | 4.56 | 4.62 | 4.01 |
| growth from the thermal level (us) | 26.1 | 23.5 | 23.7 | 28.8 |
| OTA ramp from zero to its regulated output, model of that run (us) | 180 | 214 | 683 | 125 |
| amplitude law, slope and threshold (uA/uA, uA) | 18.2, 2.51 | 14.8, 0.88 | 16.6, 2.06 | 19.3, 1.59 |
| motional current at 24 uA, model and transient (uA) | 391.4, 392.0 | 341.2, 338.9 | 364.9, 364.9 | 433.2, 434.0 |

The model is the hodxo package:

- Amplitude against tail current is a current-limited law, A = S (Itail - Ith), through the held-tail transients at the regulated tail and at the start-up tail that the regulated-point search runs (hodxo/amplitude.py). The agreement bench holds the tail at 24 uA, between those two at every corner and 3% below the regulated tail of ss_hot, and runs a de-Qed transient there from a fixed first guess.
- Phase noise is the zero-order Leeson model fed by .noise of the core at the regulated point (hodxo/phasenoise.py and the README).
- Pulling is p = -(omega0 Cm/2) Im(Zc) (hodxo/pulling.py).
- Full-Q start-up has three phases (hodxo/startup.py). The resonator grows with tau = (Q/omega0)(2/(A - 1)) from the thermal level sqrt(2(4kTRm + EMF)/(4 Rm Lm)) to the regulated motional current, where A is |Re(Zc)|/Rm at the start-up tail by AC and the EMF comes from .noise at that tail. In the dead time the OTA charges the capacitance at its output, with the current that the start-up error gives, from its level at zero swing to the edge where the V-to-I has moved the tail 1%. The approach integrates the large-signal loop in time, with the measured V-to-I and OTA curves, until the tail stays within 1% of its regulated value.
- The amplitude loop multiplies the detector's gain, the OTA's gm into its output resistance and capacitance, the V-to-I gain, the mirror ratio and the core's slope, with the envelope pole at f0/2Q = 19.2 kHz and the detector's own pole (hodxo/amploop.py). The overshoot comes from a time response to a 10% step of the set-point, with the OTA's measured large-signal current. The detector and core slopes multiplied agree within 1.6% with the slope of the error against the tail in the held-tail runs.

## Area and supply current

hodxo_core (oscillator and squarer) takes 35,080 um2 in the same run (DRC clean in the kit's KLayout deck, LVS match). hodxo_bias and hodxo_ampctl are not drawn.

The power bench at tt runs the three blocks on separate supply sources of 3.3 V at the regulated point:

| Block | Supply current (uA) |
|---|---|
| hodxo_bias | 124.0 |
| hodxo_ampctl | 9.5 |
| hodxo_core, oscillator and squarer | 1018.2 |
| sum | 1151.7 (3.80 mW) |

The whole macro draws 3.818 mW in the same bench. The core's share holds the squarer, because both share one supply pin.

## Curves

Each curve is drawn by doc/curves.py (`make curves`) from the run named in its footer.

![Phase noise](phase_noise.png)

Phase noise against offset at tt and at ss_hot, the corner with the least margin at 100 kHz.

![Zc against tail](zc_tail.png)

Re(Zc) and Im(Zc) of the core at 76.8 MHz against the held tail current, from the startmodel bench. The loop gain |Re(Zc)|/Rm reaches 2.5 at -500 ohm.

![Start-up](startup.png)

The model's full-Q start-up as that run drew it: growth of the motional current from its thermal level, then the OTA's ramp from a discharged compensation capacitor. The present model draws the tail as well and marks the ends of the growth and of the dead time.

![Amplitude loop](amploop.png)

Loop gain of the amplitude loop at full Q.

![Duty](duty.png)

Duty cycle of the 20 fixed-seed mismatch samples at tt, with the tail held at 20.65 uA.

![Layout](hodxo_core_layout.png)

hodxo_core as drawn by layout/hodxo_core.tcl.

## Power-up record

`make -j2 powerup` runs the whole macro from a 1 us supply ramp with the de-Qed resonator, at tt and at ss_cold until the tail has held within 1% of its regulated value for 50 us or for at most 1 ms, and records the tail current, the drain swing envelope and the OTA output. It runs at the sign-off tolerance, because looser ones stopped every earlier attempt on a too small step (doc/failure-powerup-timestep.md), and then needs more than 20 s of CPU per simulated microsecond. The runs of 2026-12-25 started at 09:58 UTC had not ended at 11:50 UTC, when this section was written, so no power-up record is shown yet. The model puts the takeover at tt near 180 us and the settling within 1% near 400 us. At ss_cold it gives about 1 ms, longer than the record.

## Not run

- The crossings of process, supply, temperature and the rppd and cmim corners (doc/design_review.rst, section Crossings) were run on the schematic before the core was drawn, and not again on the extraction. The amplitude-loop, start-up and agreement benches were not run at the crossings.
- hodxo_bias and hodxo_ampctl are not drawn, so every macro figure holds them as schematics with estimated wire loads (30 fF per route).
- The extraction is capacitance only. Wire resistance, the isolated p-well's junction capacitance and the poly bodies' capacitance are not simulated.
- ngspice has no periodic noise analysis, so the phase noise is an estimate from the core's linear .noise at the regulated point and the squarer's noise is not in it.
- The full-Q amplitude is taken equal to the de-Qed one at the same tail, since Rm is the same. No transistor run uses the full-Q resonator for the amplitude.
- No power-up record has ended yet (section Power-up record).
- A whole-macro run at full Q was not made. It would need some 10 ms, about 800,000 periods.
