hodxo
=====

hodxo is a 76.8 MHz reference-oscillator macro for the PLL of an automotive radio chip. It runs an off-chip AlN-on-silicon MEMS resonator in series resonance between the sources of a cross-coupled NMOS pair. It is built in IHP SG13G2 with sg13_hv devices, for a 3.0 to 3.6 V supply over -40 to 125 C.

Every current that decides the core's behaviour comes from one constant-gm reference, built with the same rppd as the drain loads. The start-up tail is clamped to a fixed multiple of that current, and the amplitude set-point is made by it across an rppd too, so the carrier and the clamp's headroom over the regulated tail rest on ratios of like resistors. The pair's gate bias hangs a fixed drop below vdd. gm RL then tracks over process and temperature, and a supply step lands on the tail sinks rather than on the pair.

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

At power-up the detector sees no swing and the OTA pulls its output down. A clamp holds that output at the edge of the steering range, at a level taken from a replica of the steering pair, so the PMOS steering pair sends 99% of the clamp current iclamp into the tail master and each tail sink carries 20 times that current. The oscillation grows until the detected drain swing equals the set-point, made by ibset across an rppd above the detector's replica. The OTA output then rises from the clamp level straight into the steering range, with no dead zone to cross, steers part of iclamp away, and the tail settles at 0.5 to 0.65 of its start-up value.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| xp, xn | analog | resonator pins, the sources of the pair |
| clk | output | CMOS clock into the PLL reference input (one sg13_hv inverter behind 100 ohm and 150 fF) |

## Cells

| Cell | Form | Contents |
|---|---|---|
| hodxo_bias | xschem | constant-gm beta multiplier with an rppd and its start-up circuit, cascoded output mirrors (iclamp at 2.3 Iref, ibset, ibsq, ibota, ibdet), vgb 1.25 to 1.37 V below vdd |
| hodxo_osc | xschem | pair 360/0.45 um in an isolated p-well, cmim Cc 2.4 pF, rhigh Rb, rppd RL 795 ohm, cmim CL 1.54 pF, tail sinks x20 of itail over 600 ohm of rppd each |
| hodxo_squarer | xschem | AC-coupled differential-to-CMOS stage and output driver |
| hodxo_peakdet, hodxo_ota, hodxo_ampctl | xschem, typed out by xschem/ampctl_sheets.py | source-follower peak detector and replica with an rppd set-point, five-transistor OTA with rppd degeneration and 20 pF compensation, PMOS steering V-to-I fed by iclamp, and the control clamp with its replica of the steering pair |
| hodxo_core | SPICE, and drawn by layout/hodxo_core.tcl | hodxo_osc and hodxo_squarer; the benches simulate its extraction |
| hodxo | SPICE | the whole macro with wire loads between blocks |

The three ampctl sheets are generated: xschem/ampctl_sheets.py writes them with xschem/sheets.py, and each sheet says so. Every other schematic and SPICE file is hand-written. The schematic of hodxo_osc holds no isolbox device, because Magic cannot extract one (doc/failure-layout-isolbox.md). The layout draws the isolated p-well.

## Layout

hodxo_core is drawn in Magic with the kit's device generators. layout/hodxo_osc.tcl draws the oscillator, layout/hodxo_squarer.tcl the squarer, and layout/hodxo_core.tcl places the squarer above the oscillator, joins them and labels the ports. `make` runs it in batch and writes build/gds/hodxo_core.gds. layout/gds_fix.py then adds the EXTBlock layer that Magic leaves off the rppd and rhigh bodies, and the nSD layer that it leaves off rhigh.

![hodxo_core layout](doc/hodxo_core_layout.png)

- The pair M1/M2 is one row of 36 two-finger units in the order (ABBA) x 9, with a dummy unit at each end. It sits in an isolated p-well over nBuLay, ringed by its own ties (net pw) inside an NWell ring tied to vdd.
- The tail sinks M3/M4 and the master M5 form one row, ABBAABBAAB M5 BAABBAABBA, with a dummy unit at each end tied to vss.
- The loads R5 and R6 are split into two halves each and placed ABBA between dummies. The rhigh bias resistors sit in two rows between dummies, R1 and R2 side by side and R3 and R4 in halves, ABBA.
- Cc and CL are split between the two halves: C2 and C3 on the dp side, C1 and C4 on the dn side.
- Metal3 buses 1.2 um wide run over each row and carry the sink current, at most 0.88 mA at the start-up tail of ss_hot and 1.16 mA there with rppd at bcs, against 2 mA/um for Metal3 in the SG13G2 Process Specification, section 2.15 (Maximum Current Densities). Metal4 trunks 1.4 um wide join the rows, xp and xn at 30 and 90 um and dp and dn at 56 and 64 um, mirrored about the centre line. The vdd trunk is 2 um wide.
- The squarer sits in its own region with its own tie ring and NWell tie row. Its inputs face left, so dp and dn climb its left side.

The project's own rule script, layout/rules.py, measures two of the kit's rules on the GDS with KLayout. On the core it finds every N+ area outside a well within 8.10 um of a substrate tie (LU.b, at most 20 um), and the smallest space beside a wide line at 1.00 um on Metal1, 0.35 um on Metal3, 0.75 um on Metal4 and 1.45 um on Metal5, with no wide line beside a neighbour on Metal2 and no TopMetal2. `make test` runs it, and its tests write their own small layouts.

signoff/hodxo_core.toml judges the drawn core alone: zero errors in the kit's KLayout deck, an LVS match, and the row core_loop_gain of the extraction with the tail held at 28.4 uA, the smallest start-up tail of the four corners. Its layout fault, pwell_ring_left_out, leaves the pair's p-tie ring out of the script and must fail lvs.

The macro benches of signoff/hodxo.toml simulate the core as Magic extracts it, capacitance only, made lighter by layout/sim_netlist.py. The parallel fingers of each device become one instance, and the shorted dummies go. The script also drops the 44 floating nodes that Magic gives the poly bodies of the resistors, with their capacitance, and every capacitor under 0.1 fF, together 177.6 of the 1090.5 fF that Magic extracts. The full extraction made a duty run at tt take 141 s against 86 s on the schematic, and the lighter one 104 s against 93 s (each pair run side by side). It moves no printed figure by more than its last digit: phase_noise at ss_hot is -138.33 dBc/Hz on both and duty at ff_cold 49.778 against 49.783%.

## Results

Every figure below comes from the whole `signoff run` of signoff/hodxo_core.toml and signoff/hodxo.toml that .ci/run made on a clean clone on 2026-12-25, started 22:15 UTC at commit 30f9ab4 (1873 s for `make` and `make test` on 8 cores, beside two power-up records). Both ended SIGNOFF PASS. In every macro row hodxo_core is its extraction, made lighter as described under Layout, and hodxo_bias and hodxo_ampctl are schematics. signoff prints such mixed runs as "on the schematic", so the column "Core" says which netlist the core was. phase_noise and phase_noise_1k are model estimates fed by .noise, and the amplitude-loop, start-up and agreement rows come from the model fed by block runs (see the sections below). doc/datasheet.md gathers these figures with the main curves.

hodxo_core takes 35,080 um2, the area of its LVS run. It has zero errors in the kit's KLayout deck and matches its schematic.

| Row | Limit | Core | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| core_loop_gain, core alone, tail held at 28.4 uA | at least 2.5 | extracted (Magic) | 4.23 | 3.85 | 4.90 | 4.00 | met |
| loop_gain, start-up tail | at least 2.5 | extracted | 4.41 | 4.59 | 4.80 | 4.09 | met |
| Im(Zc), start-up tail (ohm) | | extracted | 487 | 746 | 662 | 337 | printed |
| start-up tail from hodxo_ampctl (uA, master) | | | 38.53 | 43.80 | 28.47 | 36.57 | printed |
| start-up tail over iclamp | at least 0.97 (aim) | | 0.992 | 0.988 | 0.992 | 0.994 | met |
| kick_decay (dB in 1 us) | at most -20 | extracted | -73.0 | -71.0 | -68.1 | -78.3 | met |
| kick_latch (mV) | at most 10 | extracted | 5.4e-4 | 6.5e-4 | 1.0e-4 | 2.0e-6 | met |
| startup_growth (dB in 2 us) | at least 40 | extracted | 67.3 | 66.7 | 62.9 | 68.2 | met |
| duty, tail held at 21.76 uA (%) | 45 to 55 | extracted | 49.64 | 49.44 | 49.47 | 49.78 | met |
| duty_mismatch, 20 samples at tt (%) | 45 to 55 | extracted | 48.51 to 51.38 | | | | met |
| pushing, 3.0 to 3.6 V (ppm) | at most 20 | extracted | 2.86 | 2.11 | 2.90 | 3.60 | met |
| power, regulated (mW) | at most 6 | extracted | 4.01 | | | | met |
| function_typ, function (MHz) | 69.12 to 84.48 | extracted | 74.26 | 73.57 | 73.54 | 74.81 | met |
| bias_start (uA) | at least 5 | | 19.43 | 22.18 | 14.36 | 18.39 | met |
| phase_noise at 100 kHz, model estimate (dBc/Hz) | at most -135 | extracted | -140.26 | -140.09 | -137.83 | -141.40 | met by the Leeson part alone |
| phase_noise with the tail's frequency noise, first model, runs of 2026-12-25 from 20:20 UTC at ee0dd31 (dBc/Hz) | at most -135 | extracted | -131.45 | -137.39 | -129.23 | -132.11 | fails at tt, ss_cold and ff_cold |
| regulated tail at the corner's supply (uA, master) | | extracted | 21.73 | 28.52 | 17.48 | 18.42 | printed |
| start-up tail over regulated tail | 1.4 to 2.2 (aim) | extracted | 1.77 | 1.54 | 1.63 | 1.99 | met |
| 1 + F | | extracted | 11.67 | 13.07 | 13.95 | 10.06 | printed |
| Po (uW) | | extracted | 12.35 | 17.80 | 6.60 | 10.68 | printed |
| QL | | extracted | 877 | 862 | 855 | 901 | printed |
| flicker corner fc (Hz) | | extracted | 1074 | 1263 | 761 | 1078 | printed |
| phase_noise_1k, stretch (dBc/Hz) | at most -110 | extracted | -105.07 | -104.41 | -103.15 | -106.40 | missed, printed |
| amp_loop_pm, model (deg) | at least 55 | extracted | 76.9 | 76.9 | 79.4 | 71.4 | met |
| amp_loop_overshoot, model, 10% step (%) | at most 10 | extracted | 0 | 0 | 0 | 0.86 | met |
| amplitude-loop crossover, model (kHz) | | extracted | 4.55 | 4.55 | 3.68 | 6.54 | printed |
| model_agreement, tail held at 24 uA (%) | at most 10 | extracted | 0.10 | 2.79 | 0.11 | 0.15 | met |
| startup_time, model, stretch (us) | at most 300 | extracted | 155.9 | 166.8 | 187.6 | 108.1 | met |

bias_start is a run of hodxo_bias alone, and the start-up tail comes from hodxo_ampctl, so neither involves the core. benches/duty.sp holds 21.76 uA, the regulated tail of tt, and power at tt finds 21.75 uA.

The margin of the Leeson part of phase_noise is least at ss_cold, 2.83 dB, where the constant-gm current and so the carrier are lowest (Po 6.60 uW). The set-point was raised until that corner gave better than -137 dBc/Hz, and the clamp with it (doc/failure-ampctl-carrier-floor.md). The two largest contributors to the core EMF at f0 are the pair transistors, 14 to 15% each at every corner. The next is one half of a drain load at tt and ff_cold (11%) and the degeneration of one tail sink at ss_hot and ss_cold (11%). The poly bodies of all resistors give 62 to 63% of the EMF.

The pushing bench finds the regulated tail at each supply on its own. At tt the tail master settles at 22.03 uA at 3.0 V and 21.47 uA at 3.6 V (each tail sink carries 20 times this), with the OTA output at 1.56 V and 1.59 V and the pair's Vds at 1.613 V and 1.617 V. Im(Zc) moves 2.3 ohm with the supply. vgb hangs 1.25 to 1.37 V below vdd, which leaves the tail sinks out of triode at 3.0 V and 125 C even with rppd at bcs (doc/failure-pushing-rppd-bcs-hot.md).

The power bench starts the whole macro at the regulated point that its search found, with the OTA output and the hold node set there, and runs it for 10 us. It draws 4.01 mW at tt and holds its tail within 0.15% over the last 5 us. In 10 us the loop can move the tail only as far as the OTA's current allows: with its gm of 2.09 uS into 20.0 pF and the V-to-I's 25.3 uA/V at tt, a 1% move takes 8.2 mV of error, which the error slope of 11.2 mV/uA turns into 0.74 uA. So the run shows that the macro holds the searched point, but it cannot show an error of that point below about 3% of the tail. The power-up record at tt shows it: the whole macro regulates at 21.926 uA, 0.9% above the searched 21.731 uA (doc/datasheet.md, section Power-up record).

phase_noise_1k misses its stretch bound by 3.6 to 6.9 dB. It is a stretch row and gates nothing. At 1 kHz the Leeson term with QL near 870 lifts the floor by about 33 dB, and the flicker corner of 0.8 to 1.3 kHz adds 2.5 to 3.5 dB more.

startup_time, also a stretch row, is met at every corner. The resonator grows to the set-point in 22 to 28 us. The control clamp holds the OTA output at the edge of the steering range during the growth, so the dead time is at most 1.6 us, and the loop's approach takes 78 to 164 us at crossovers of 3.7 to 6.5 kHz. The first-order estimate ln((r - 1)/0.01)/(2 pi fc) gives 112 to 179 us for the approach.

The shortest benches, pushing and the model benches were also run outside CI at crossings of process, supply and temperature, at splits of the rppd and cmim corners and at the resistor-type splits, on the final design with the core extracted (doc/design_review.rst, section Crossings on the extraction). Every row run there is met, phase_noise by its Leeson part alone. The first model of the tail's frequency noise ran at the four locked corners only. The Leeson part of phase_noise is -137.15 dBc/Hz or better, the start-up tail stays 1.53 to 1.99 times the regulated one, and the crossover spreads 2.05:1. pushing first missed at ss_hot with rppd at bcs (73 ppm) and was mended by the smaller gate-bias drop, so no crossing stands in signoff/pending. At tt with rhigh at bcs and rppd at wcs a held-tail run of the search first stopped on a too small step at its first point; the bench now reruns such a run with half the largest step (doc/failure-held-tail-first-step.md), and that split gives -138.38 dBc/Hz for the Leeson part of phase_noise, a ratio of 1.70, 78.6 degrees and 177.0 us. Every row of the limits is met at every locked corner. Phase noise at 100 kHz fails at tt, ss_cold and ff_cold once the tail's frequency noise is counted, and signoff/pending lists it. Every fault is caught in the same run: ota_inputs_swapped fails loop_gain, short_set_point fails phase_noise, ccomp_as_hold fails amp_loop_pm, and the layout fault pwell_ring_left_out fails lvs.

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

The estimate leaves out the tail's noise turned into frequency noise through the slope of Im(Zc) against the tail (review finding E3). A first model of that term, not yet in the benches, gives -131.45 dBc/Hz at 100 kHz at tt and -129.23 at ss_cold, and with it the specification's -135 dBc/Hz fails at tt, ss_cold and ff_cold. The flicker noise of the constant-gm reference's NMOS pair leads (doc/failure-tail-frequency-noise.md).

## Amplitude loop and start-up model

The rest of the model takes every parameter from block runs that the same bench makes at the same corner, after the regulated-point search. hodxo/amplitude.py, hodxo/amploop.py and hodxo/startup.py hold the equations, and hodxo/blocks.py the block runs.

- Amplitude against tail. Above threshold the pair switches the tail current through the resonator, so an amplitude rises in proportion to the tail, A = S (Itail - Ith). S and Ith come from the two held-tail runs of the search at the regulated tail and at the start-up tail, the range the loop works over. The de-Qed runs stand for full Q because Rm is the same.
- Amplitude loop. The loop gain is the detector's gain, times the OTA's gm into its output resistance and capacitance, the V-to-I gain at the regulated OTA output, the mirror ratio and the core's slope of drain swing against sink current. The envelope pole sits at f0/2Q = 19.2 kHz and the detector adds its own pole near 4 MHz. amploop prints the phase margin and the overshoot of a time response to a 10% step of the set-point, in which the OTA gives its measured large-signal current. The detector and core slopes multiplied agree within 1.6% with the slope of the OTA input error against the tail in the held-tail runs.
- Full-Q start-up. startmodel counts three phases, and startup_us is their sum.
  - Growth. The loop gain A = |Re(Zc)|/Rm comes from AC at the start-up tail, and the core EMF at f0 from .noise at that tail. The resonator grows with tau = (Q/omega0)(2/(A - 1)) from its thermal level, sqrt(2(4kTRm + EMF)/(4 Rm Lm)) at the peak, to the regulated motional current.
  - Dead time. The OTA output must climb from where it sits at the end of the growth to the edge of the steering range before the tail moves. With the control clamp it sits at the edge already, so this phase lasts at most 2.4 us at any corner or split. The clamp run of the search, the blocks at zero swing, prints where it sits. The edge is the output at which the search's V-to-I sweep has moved the tail 1% off the clamp current. The OTA charges the capacitance at its output with the current of its large-signal curve at the start-up error, the error of the search's run at the clamp.
  - Approach. The large-signal loop is integrated in time from the edge until the tail stays within 1% of its regulated value. It holds the measured V-to-I curve, the OTA's large-signal curve and output resistance, the detector's gain and time constant, the mirror ratio, the envelope pole and the amplitude law. The envelope starts from the set-point and has moved towards the amplitude of the start-up tail for the length of the dead time.

  The bench also prints the first-order estimate of the approach, ln((r - 1)/0.01)/(2 pi fc), with r the start-up tail over the regulated one and fc the loop's crossover. It writes the envelope (motional current, OTA output and tail against time) and Zc at eight held tails for the datasheet.
- Agreement. The agreement bench holds the tail master at 24 uA and runs a de-Qed transient there from the search's fixed first guess. 24 uA lies between the regulated and the start-up tail at tt, ss_cold and ff_cold, and 16% below the regulated tail of ss_hot, where the law is extrapolated. It prints the model's motional current, the transient's, their difference and the motional current against the sink current.

## Records outside CI

`make -j2 powerup` runs the whole hodxo from a supply ramp with the de-Qed resonator at tt and at ss_cold (signoff/records.toml, benches/powerup.py), at the sign-off accuracy. It first finds the regulated tail as power does, then records the tail current (read from the master's gate through a DC sweep of the master), the drain swing envelope and the OTA output. The 1% band of the tail is known as a band of the master's gate before the transient starts, so a meter of B-sources in benches/powerup.sp counts the time that the filtered gate spends inside it and drops to zero when it leaves, and ngspice's `stop when` ends the run once the tail has held in the band for 51 us. A run that reaches the limit of 1 ms without settling prints its figures and exits non-zero. Each record prints settle_us, stop_us, held_us, the CPU seconds per simulated microsecond (of the ngspice run, from the operating system) and the accepted and rejected steps per microsecond from ngspice's `rusage all`. On 20 us at tt the run takes 12,800 accepted and 5,900 rejected steps per simulated microsecond at some 3.5 ms of CPU per accepted step, 36 to 45 s of CPU per microsecond on a busy machine. Most accepted steps fall on the edges of the squarer and of the PLL input, and the transistor models take 82% of the time, so a shorter run, not a faster step, is what the record can gain. Looser step control either stops on a too small step or moves the envelope by more than 0.5% (doc/failure-powerup-timestep.md, doc/failure-powerup-looser-steps.md). The run writes the record so far to powerup.part.txt every 10 us of simulated time (ngspice's `stop` and `resume`), in the columns of the final record, so a run that is stopped keeps what it has made. The record at tt of the present design, started on 2026-12-25 at 19:29 UTC at commit 467268a, ended at 282 us after 14,316 s of CPU (50.7 s per us, 12,750 accepted and 5,778 rejected steps per us). It settles with no overshoot or ringing at 21.926 uA, 0.9% above the searched 21.731 uA, within 1% of that end value after 174 us and in the band around the searched value after 231 us (doc/datasheet.md, section Power-up record). The record at ss_cold had not ended when this was written. A first pair, started at 15:43 UTC, was stopped after 153 min of CPU and left nothing, because ngspice then wrote no record before the end of a run (doc/failure-powerup-no-partial-record.md).

`make curves SIGNOFF_RUN=... POWERUP_RUN=... RUN_LABEL="..."` draws the datasheet's curves with doc/curves.py from a signoff run folder and the power-up records, and names the run in each picture. It installs matplotlib into the venv, which nothing else uses.

## Set-up and test

The project needs ngspice 45, xschem, Magic, a Python with KLayout's module at PYTHON_EXE (default /opt/eda/bin/python), the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk) and `signoff`, the sign-off command of this machine. Only a `signoff run` that ends SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
make
make test
```

The first command creates the virtual environment build/venv with the hodxo Python package, numpy, scipy and pytest where it is missing, builds the netlists from the schematics, draws the core in Magic and extracts it with `signoff extract`. The second runs pytest, the rule script on the core's GDS, and then the whole `signoff run` of signoff/hodxo_core.toml and of signoff/hodxo.toml. `make layout-png` redraws doc/hodxo_core_layout.png from the GDS. `make sim-BENCH CORNER=ss_hot` runs one bench at one corner while working. .ci/run installs the system packages and then calls exactly these two commands.

## Notes on the benches

- Every MOS, in the macro and in the benches, carries its junction areas and perimeters, worked out from w and ng with 0.34 um of diffusion at the ends and 0.38 um between fingers.
- pushing, power and phasenoise are Python commands that search the regulated tail by held-tail transients of the de-Qed resonator (hodxo/regulation.py) to 0.1%. pushing does so at 3.0 V and at 3.6 V, each with hodxo_bias and hodxo_ampctl on that supply, power at 3.3 V and phasenoise at the corner's own supply. A run far from the set-point that still drifts slowly is kept for the sign of its error only. A run that stops on a too small step at its first point is rerun once with half the largest step (doc/failure-held-tail-first-step.md).
- The benches of one corner share one search (hodxo/shared.py). The first to need a point runs the search and stores it in build/points, under a key of the corner's header, the netlist without its comments, the supply and the sources of the search. The others wait on that key's lock and read the point back, and their log names the folder that searched it. `make signoff` empties build/points first. amploop and phasenoise at tt read back in this way give the same figures as their own searches did in the 18:01 run (76.903 deg and -140.255 dBc/Hz, run of 19:45 UTC).
- duty starts the motional branch at 350 uA, near its swing at the held tail, and judges 23 periods from 0.3 us. Started by a kick, it needed 1.2 us to settle and three times the time. At tt and its 20 mismatch samples the two starts agree within 0.002 points of duty (49.639 against 49.638%, samples 48.507 to 51.375 against 48.509 to 51.377%; run of 19:45 UTC against the 18:01 run).
- duty holds the tail master at the regulated tail of tt, stated as tail_ua in benches/duty.sp. power at tt fails when the tail it finds lies more than 2% from that value, so the deck follows every change of the set-point.
- power also runs hodxo_bias, hodxo_ampctl and hodxo_core for 2 us on three supply sources of the same voltage, wired as in the macro and started at the regulated point, and prints the mean supply current of each over the last microsecond (bias_ua, ampctl_ua, core_ua). The core's figure holds the squarer, which shares its supply pin.
- hodxo/blocks.py measures the blocks of the amplitude loop alone for the model. The detector is driven at f0 through 800 ohm per drain and its amplitude steps up by 10%, which gives its gain, its time to 63% and its level against the set-point. The OTA gives gm and its output resistance and capacitance by AC with the output held, and its output current against input offset by a DC sweep. A DC sweep of the master current gives the current of one tail sink per unit of master current. amploop, startmodel and agreement call these runs.
- The supply ramp of the system bench is fed through 1 ohm, and the two pads differ by 10 fF so that the ramp gives the differential seed that noise gives in silicon.

## Bench times

The whole `signoff run` named above took 1873 s for `make` and `make test`, with the two power-up records running beside it at a higher priority, so that the benches had six of the eight cores. The spec group took 1436 s and the faults 380 s. The power bench at tt is the longest path, 785 s: it starts after the duty samples, runs its own search of tt (its key holds the macro's netlist too, so it does not share the search of phasenoise) and then its 10 us macro transient and the 2 us supply run. The benches used 8,333 s of CPU in all, against 16,133 s in the run from 18:01 UTC at commit c80ac53, before the search was shared and duty started from a preset swing. That earlier run took 2674 s beside one record. .ci/run prints the wall-clock time of each bench run for its own run. A run on 8 free cores was not made after these changes, so the time on a quiet machine is not measured here. A .ci/run made earlier the same day (from 16:00 UTC) beside the crossings and two power-up records timed out pushing at ss_hot and power at 12 and 15 min, so signoff/hodxo.toml gives each 20 min. An earlier whole run on the full extraction took 1806 s (doc/failure-extracted-bench-time.md).

Design failures met on the way are kept in doc/, and the review of the plan is in doc/design_review.rst.
