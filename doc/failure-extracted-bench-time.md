# Whole CI run at 30 min on the extracted core

The first whole run with the drawn core took 1806 s for `make` and `make test` (.ci/run on a clean clone, 2026-12-25 from 06:01 UTC), against the 30 min aimed at. The spec checks of signoff/hodxo.toml took 1437 s against 16 min on the schematic, and power started only after 867 s, behind the 20 mismatch samples of duty.

- Cause: Magic's extraction gives 220 finger devices and 619 capacitors. Merging the parallel fingers brought the devices to 86, near the 64 of the schematic, but the capacitors still cost 45%: a duty run at tt took 141 s against 86 s on the schematic and 97.5 s with no coupling capacitor at all. Half of them hang on the 44 floating nodes that Magic gives the poly bodies of the resistors.
- Fix: layout/sim_netlist.py drops those floating nodes with their capacitance, and every capacitor under 0.1 fF, together 177.6 of 1090.5 fF. The same duty run then takes 104 s against 93 s on the schematic run beside it, and phase_noise at ss_hot (-138.33 dBc/Hz) and duty at ff_cold (49.783 against 49.778%) do not move (`signoff sim signoff/hodxo.toml phasenoise --corner ss_hot`, `duty --corner ff_cold --samples 0`). The order of the benches follows the locked rows, so it was left as it is.
