# Phase noise with the tail's frequency noise

## Failure
The phase-noise estimate of the benches holds the Leeson part alone (README, section Phase-noise estimate). A first model of the tail's frequency noise, built beside it and not yet in the benches, gives the following at 100 kHz against at most -135 dBc/Hz. It ran as `signoff sim signoff/hodxo.toml phasenoise` at each corner on 2026-12-25 from 20:20 UTC, core extracted, at commit ee0dd31 (branch fm-noise).

| Corner | Leeson part | FM part | Sum | Margin |
|---|---|---|---|---|
| tt | -140.26 | -132.06 | -131.45 | -3.55 dB |
| ss_hot | -140.09 | -140.73 | -137.39 | 2.39 dB |
| ss_cold | -137.83 | -129.87 | -129.23 | -5.77 dB |
| ff_cold | -141.40 | -132.65 | -132.11 | -2.89 dB |

At 1 kHz the sum is -76.2 to -80.7 dBc/Hz, against -103 to -106 for the Leeson part.

## Cause
- The carrier moves 0.9 to 1.8 kHz per uA of master tail, because Im(Zc) falls with the tail (small-signal Zc at 0.97 and 1.03 of the regulated tail). The most is at ss_cold, where the tail is smallest.
- The NMOS pair of the constant-gm reference, MN1 (9u/0.45u) and MN2 (36u/0.45u), gives flicker noise that still leads at 100 kHz. Through iclamp and the steering pair it reaches the master tail as 29.5 pA/rtHz at tt, 80% of it from these two devices.
- The amplitude loop crosses over at 3.7 to 6.5 kHz, so at 100 kHz it suppresses nothing.
- Below the crossover the tail follows the OTA's input noise, 1.37 uV/rtHz at 1 kHz at tt, most of it again from MN1 through the set-point and detector currents.

## What the model says about remedies
Scaling the contributions of MN1 and MN2 in the same runs (arithmetic, not new designs) gives -135.67 dBc/Hz at tt and -133.34 at ss_cold with a tenth of their noise, and -134.17 at ss_cold with none. A quieter reference alone is not enough. The tail path also needs less noise between the loop's crossover and 100 kHz, or a smaller slope of the carrier against the tail.

## Trial remedy
A trial on the same branch (commit cdb72cf) gives the iclamp, ibset and ibdet mirrors of hodxo_bias their gate through a low-pass, 8.0 Mohm of rhigh and 5.0 pF of cmim, with a switch that bypasses it until a timer has run after the reference starts. The pole sits at 2 to 4 kHz, outside the amplitude loop's path. With the same model it gives -139.37, -139.92, -137.19 and -140.22 dBc/Hz at 100 kHz at tt, ss_hot, ss_cold and ff_cold, and leaves loop_gain, bias_start, amp_loop_pm and startup_time as they were at tt and ss_cold. It adds about 7,400 um2 and is not in this design. It was not run at the crossings, and no power-up record holds it.

## Fix
None in this design yet. The estimate is a first cut: Zc is small-signal, and the drains' own phase against the motional current, which also moves with the tail, is left out (about 1.8 dB more at tt by one run by hand).
