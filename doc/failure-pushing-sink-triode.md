# Pushing at ss_hot with 917 ohm under each tail sink

The first degeneration of the tail sinks, 917 ohm under each sink and 18.3 kohm under the master, met phase_noise at every corner but gave 23.34 ppm of pushing at ss_hot against at most 20 (whole `signoff run signoff/hodxo.toml` from .ci/run on a clean clone, 2026-12-25 01:57 UTC). Im(Zc) moved from 810.3 ohm at 3.0 V to 791.6 ohm at 3.6 V, while the pair's Vds held within 6 mV.

- Cause: vgb hangs a fixed drop below vdd, so the sources of the pair, and with them the sink drains, follow the supply. At ss, 3.0 V and 125 C the sink drains sat at 0.77 V and the 0.43 V across the degeneration left the sinks 0.30 V of Vds, at the edge of triode. Their output conductance and drain capacitance then changed with the supply.
- Fix: 600 ohm under each sink and 12 kohm under the master. Held-tail AC runs of that ss_hot case (tails at the regulated 23.69 and 23.02 uA) gave a move of Im(Zc) of 18.6 ohm at 917 ohm, 6.6 ohm at 750 ohm, 3.0 ohm at 600 ohm and 1.7 ohm at 450 ohm. At 600 ohm pushing at ss_hot is 4.05 ppm, and phase_noise moves by 0.3 dB at most at tt and ss_hot (`signoff sim signoff/hodxo.toml pushing --corner ss_hot`, `phasenoise --corner ss_hot` and `--corner tt`).
