hodxo
=====

hodxo is a 76.8 MHz reference-oscillator macro for the PLL of an automotive radio chip. It runs an off-chip AlN-on-silicon MEMS resonator in series resonance between the sources of a cross-coupled NMOS pair. It is built in IHP SG13G2 with sg13_hv devices, for a 3.0 to 3.6 V supply over -40 to 125 C.

Every current that decides the core's behaviour comes from one constant-gm reference, built with the same rppd as the drain loads. The start-up tail is clamped to a fixed multiple of that current, the amplitude set-point is made by it across an rhigh, and the pair's gate bias hangs a fixed drop below vdd. gm RL then tracks over process and temperature, and a supply step lands on the tail sinks rather than on the pair.

```
            vdd
   +---------+----------------------------------------------+
   |         |                                              |
 hodxo_bias  |      hodxo_core                              |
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

At power-up the detector sees no swing and the OTA output sits low. The PMOS steering pair then sends the whole clamp current iclamp into the tail master, and each tail sink carries 20 times that current. The oscillation grows until the detected drain swing equals the set-point, made by ibset across an rhigh above the detector's replica. The OTA then leaves its rail and steers part of iclamp away, and the tail settles near half of its start-up value.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| xp, xn | analog | resonator pins, the sources of the pair |
| clk | output | CMOS clock into the PLL reference input (one sg13_hv inverter behind 100 ohm and 150 fF) |

## Cells

| Cell | Form | Contents |
|---|---|---|
| hodxo_bias | xschem | constant-gm beta multiplier with an rppd and its start-up circuit, cascoded output mirrors (iclamp, ibset, ibsq, ibota, ibdet), vgb near vdd - 1.45 V |
| hodxo_osc | xschem | pair 360/0.45 um in an isolated p-well, cmim Cc 2.4 pF, rhigh Rb, rppd RL 795 ohm, cmim CL 1.54 pF, tail sinks x20 of itail over 600 ohm of rppd each |
| hodxo_squarer | xschem | AC-coupled differential-to-CMOS stage and output driver |
| hodxo_peakdet, hodxo_ota, hodxo_ampctl | xschem, typed out by xschem/ampctl_sheets.py | source-follower peak detector and replica, five-transistor OTA with 20 pF compensation, PMOS steering V-to-I with the clamp |
| hodxo_core | SPICE | hodxo_osc and hodxo_squarer with wire loads |
| hodxo | SPICE | the whole macro with wire loads between blocks |

The three ampctl sheets are generated: xschem/ampctl_sheets.py writes them with xschem/sheets.py, and each sheet says so. Every other schematic and SPICE file is hand-written.

## Results

All figures are on the schematic, from the whole `signoff run signoff/hodxo.toml` of 2026-12-24, started 23:15 UTC (11 min on 8 cores). The core is not drawn yet, so no figure comes from an extracted layout, and no row comes from the model yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| loop_gain, start-up tail | at least 2.5 | 4.49 | 4.49 | 4.88 | 4.14 | met |
| Im(Zc), start-up tail (ohm) | | 461 | 677 | 641 | 309 | printed |
| start-up tail from hodxo_ampctl (uA, master) | | 33.78 | 38.51 | 24.97 | 31.99 | printed |
| kick_decay (dB in 1 us) | at most -20 | -74.1 | -71.4 | -68.6 | -79.6 | met |
| kick_latch (mV) | at most 10 | 1.2e-5 | 2.8e-6 | 3.3e-5 | 9.9e-7 | met |
| startup_growth (dB in 2 us) | at least 40 | 66.3 | 66.7 | 61.8 | 67.4 | met |
| duty (%) | 45 to 55 | 49.99 | 49.72 | 49.95 | 50.22 | met |
| duty_mismatch, 20 samples at tt (%) | 45 to 55 | 49.02 to 51.50 | | | | met |
| pushing, 3.0 to 3.6 V (ppm) | at most 20 | 0.65 | 3.07 | 0.18 | 1.59 | met |
| power, regulated (mW) | at most 6 | 3.41 | | | | met |
| function_typ, function (MHz) | 69.12 to 84.48 | 74.42 | 73.88 | 73.70 | 74.99 | met |
| bias_start (uA) | at least 5 | 16.89 | 19.28 | 12.48 | 16.00 | met |
| phase_noise, amp_loop_pm, amp_loop_overshoot, model_agreement | | | | | | not built, pending |
| phase_noise_1k, startup_time (stretch) | | | | | | not built |

The pushing bench finds the regulated tail at each supply on its own. At tt the tail master settles at 17.52 uA at 3.0 V and 16.44 uA at 3.6 V (each tail sink carries 20 times this), with the OTA output at 1.11 V and 1.16 V and the pair's Vds at 1.817 V and 1.821 V. The regulated tail thus moves 6% with the supply, far more than the 0.3% budgeted for pushing, yet Im(Zc) moves only 0.5 ohm while the pair's Vds holds within 4 mV. The whole macro started at the regulated point draws 3.41 mW at tt and holds its tail within 0.14% over the last 5 us of a 10 us run.

Rows still open stand in signoff/pending with the figure reached and the cause. The open parts are the drawn core, the Python model with its phase-noise, amplitude-loop, start-up and agreement benches, the datasheet and the planted faults.

hodxo has no logic, so the logic checks and the logic fault of the specification do not apply. There is no reset, state or clock of its own to test.

## Phase-noise estimate

ngspice has no periodic noise analysis, so phase_noise is a model estimate fed by .noise on the schematic. The phasenoise bench finds the regulated tail at the corner's own supply, as power does, holds the tail master there and runs .noise of hodxo_core with the squarer and the PLL input load in place. The output is the open-circuit noise EMF across xp-xn. The model is the zero-order Leeson form of "Integrated Circuits for Communication", lecture "MEMS Reference Oscillators", section "Zero'th Order Leeson Model":

    L(df) = 10 log10[2kT(1 + F)/Po (1 + (f0/(2 QL df))^2) (1 + fc/df)]

| Term | Taken from |
|---|---|
| F | core EMF at f0 over 4kTRm, Rm = 200 ohm; it holds every source of the core, the body noise of the poly resistors too |
| Po | Im^2 Rm/2, with Im the regulated motional current (amplitude) of the held-tail search |
| QL | Q Rm/(Rm + 2/gm) with Q = 2000, from "RF MEMS Reference Oscillators Platform for Wireless Communications", equation 3.14; gm comes from the port resistance at 1 kHz, which is 2/gm |
| fc | fit of W(1 + fc/f) to the EMF below 30 kHz |

The kTF/(2Po) floor of the same thesis, equations 1.1 and 1.2, reads 6 dB lower and is not used. Because F already counts every source of the core against Rm, the lecture's Rtot/Rx factor is not applied again. The bench prints F, Po, QL, fc, the regulated tail and the three largest shares of the EMF, and its log names the devices behind those shares.

## Set-up and test

The project needs ngspice 45, xschem, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk) and `signoff`, the sign-off command of this machine. Only a `signoff run` that ends SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
make
make test
```

The first command creates the virtual environment build/venv with the hodxo Python package, numpy, scipy and pytest where it is missing, and builds the netlists from the schematics. The second runs pytest and then the whole `signoff run signoff/hodxo.toml`. `make sim-BENCH CORNER=ss_hot` runs one bench at one corner while working. .ci/run installs the system packages and then calls exactly these two commands.

## Notes on the benches

- Every MOS, in the macro and in the benches, carries its junction areas and perimeters, worked out from w and ng with 0.34 um of diffusion at the ends and 0.38 um between fingers.
- pushing and power are Python commands that search the regulated tail by held-tail transients of the de-Qed resonator (hodxo/regulation.py) to 0.1%. pushing does so at 3.0 V and at 3.6 V, each with hodxo_bias and hodxo_ampctl on that supply, and power at 3.3 V.
- The supply ramp of the system bench is fed through 1 ohm, and the two pads differ by 10 fF so that the ramp gives the differential seed that noise gives in silicon.

## Bench times

Wall-clock time of each run in the whole `signoff run` named above, with all eight cores busy:

| Bench | Time per corner | Budget |
|---|---|---|
| loopgain | under 1 s | 10 s |
| kick | 15 to 16 s | 60 s |
| startup | 61 to 68 s | 60 s |
| duty | 76 to 82 s, 72 to 77 s per mismatch sample | 90 s |
| pushing | 152 to 217 s | 8 min |
| power (tt only) | 331 s | 5 min |
| system | 151 to 192 s | 3 min |
| biasstart | 3 to 4 s | 20 s |

startup, power and system at ss_cold run a little over their budgets. The whole run took 11 min against the 30 min aimed at. .ci/run prints these times for its own run.

Design failures met on the way are kept in doc/, and the review of the plan is in doc/design_review.rst.
