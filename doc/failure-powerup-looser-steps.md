# Power-up record not made faster by looser step control

The power-up record runs the whole macro for up to 1 ms, so a faster run was looked for on 2026-12-25 from 14:10 UTC in runs of 20 us at tt of the deck that benches/powerup.py writes (the regulated point of a `signoff sim signoff/records.toml powerup --corner tt` run, the same netlists, each option added to the sign-off Gear with reltol=1e-4; runs outside the project in build/exp/runs, not kept). Each ran beside three to five other ngspice runs on the 8 cores.

| Run | Options | Result | Accepted, rejected steps per us | CPU s per us |
|---|---|---|---|---|
| base | itl4=100, largest step 0.25 ns | 20 us | 12,773, 5,943 | 44.8 |
| sparse | .option sparse | 20 us, the same steps (Sparse 1.3 is already the default here) | 12,773, 5,943 | 45.2 |
| klu | .option klu | 20 us, the same steps to the digit of the envelope | 12,773, 5,945 | 44.4 |
| tmax1n_interp | largest step 1 ns, interp | 20 us | 12,482, 5,910 | 43.8 |
| trtol12 | trtol=12 | 20 us | 10,440, 4,303 | 35.9 |
| trtol20 | trtol=20 | stopped at 3.71 us, "timestep too small" | | |
| trtol20_sparse | trtol=20 sparse | stopped at the same 3.71 us | | |
| trtol20_tmax1n | trtol=20, largest step 1 ns | stopped at 1.95 us | | |
| chg5e14 | chgtol=5e-14, interp | stopped at 4.13 us | | |
| chg13 | chgtol=1e-13, interp | stopped at 17.4 us | 7,841, 2,703 | 27.5 |
| chg12 | chgtol=1e-12, interp | stopped at 1.75 us | | |
| chg13_vntol | chgtol=1e-13 vntol=1e-5 abstol=1e-11, interp | 20 us | 7,861, 2,724 | 26.0 |

- Where the steps go: in the run diag (8 us, node voltages of the squarer saved) 63% of the accepted steps after 6 us fall on an edge of the squarer or the PLL input (xsq_ya, xsq_za or clk slewing faster than 0.1 V/ns), with a median step of 16 ps; the rest have a median of 147 ps, so the truncation error, not the 0.25 ns limit, sets them. About a third of all time points are rejected for truncation error. Device evaluation (PSP103 through OSDI) takes 82% of the time and the factoring and solving of the 951 equations 14%, so the solver does not matter, and the squarer switches from 1 to 2 us on, long before the OTA takes over.
- chgtol=1e-13 loosens the truncation error only where a charge is below 1e-13 C, which is mostly the small gates of the squarer, and cut the CPU time by 39% until it stopped at 17.4 us.
- chg13_vntol is the only loosening that both ran 20 us and saved much: 42% of the CPU time. Its tail stays within 0.016% and its OTA output within 0.35 mV of base, but the envelope differs by up to 1.08% at a point (+0.17% in the mean over 2 to 20 us, 0.18% after an average over 5.5 us, one period of the beat described next). That misses the 0.5% the record allows, and a run of 20 us says little about 1 ms when chgtol=1e-13 alone stopped at 17.4 us, so it is not used.
- trtol=12 saves 20% of the CPU time, but the drain envelope carries a beat of about 1% with a period near 5.5 us, and its phase moves: the envelope differs from base by up to 0.95% at a point (mean over 2 to 20 us within 0.04%, 0.06% after an average over 5.5 us, OTA output within 0.09 mV). That misses the 0.5% the record allows, so it is not used. The largest step of 1 ns saves 2% and moves the seed of the ramp (envelope 0.024 against 0.086 V at 1.5 us, OTA output 0.9 mV apart later), so it is not used either.
- Cause of the stops: Newton fails at one time point for every step down to 1e-21 s (1,300 to 1,400 iterations at the last point). ngspice names as "trouble" node the first node of its list that has not converged, and xdut.xbias.vs is node 1 because hodxo_bias is the first instance of hodxo. The run chg12 with hodxo_bias moved to the end of a copy of spice/hodxo.spice (chg12order) stopped at 2.51 us naming vdd, then node 1. The earlier reading of doc/failure-powerup-timestep.md, that the bias start-up node is at fault, therefore does not hold; which node fails is not known. The meters are not the cause: chg12 without its two B-source meters (chg12nometer) stopped the same way at 6.33 us.
- Fix: the record stays at the sign-off accuracy with the 0.25 ns step and itl4=100. Instead each record now ends once the tail has held within 1% of its regulated value for 50 us (benches/powerup.py), at most at 1 ms, so it costs the same per simulated us and is only as long as the settling needs. `.option interp` writes the output every 20 ns and changes no step (27,859 accepted steps in 3 us against 27,853 without it and without the settling meter). The circuit is unchanged.
