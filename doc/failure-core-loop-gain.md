# Core loop gain 2.1 at the planned load

The first cut of hodxo_osc used the load of the plan: RL near 700 ohm (rppd 4 um x 10 um) and CL near 3 pF (cap_cmim 40 um x 40 um), with Cc near 1.35 pF. With the tail held at the start-up 2 x 675 uA, the loop gain came out at 2.09 at tt and 1.47 at ss_hot, against a limit of 2.5.

## Cause
- The first-order model of the plan gives Zneg = 2/gm - 2k ZL at k near 0.82. At 76.8 MHz the 3 pF load has a reactance close to RL, so ZL turns by about 44 degrees and Zneg gains a large inductive part.
- The core's own capacitance across xp and xn (tail drains, the sources' junctions in the isolated well) adds to the 1.25 pF of C0 and the pads.
- Together they put |Zneg| at about 490 ohm, far from the 1.4 kohm that would give the peak of |Re(Zc)|.

## Fix
- We raised RL to 795 ohm (rppd 4 um x 12 um), cut CL to 1.54 pF (cap_cmim 32 um x 32 um) and raised Cc to 2.41 pF (cap_cmim 40 um x 40 um, k near 0.88 with the pair's Cgg of 0.33 pF).
- The loop gain is then 4.6 at tt with the tail held, and the kick without the motional branch still decays by more than 70 dB in 1 us at tt, ss_hot and ff_cold.
- The drains sit 0.54 V below vdd at the start-up tail, inside the headroom of the plan.

These figures come from a grid of AC and kick runs of hodxo_osc alone, with an ideal bench current into itail and vgb from a bench source at vdd - 1.4 V. The project benches, with the tail from hodxo_ampctl, are in the results table of the README.
