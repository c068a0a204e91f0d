# Carrier below its floor at ss_cold with an rppd set-point

The first step against the resistor-type spread replaced the rhigh set-point resistor RSET by an rppd of the same value at tt (1u x 70.5u, 18.3k). Nothing else changed. `signoff sim signoff/hodxo.toml phasenoise` at each locked corner (2026-12-25 from 14:06 UTC, on the extracted core) gave:

| Corner | Start-up tail (uA) | Regulated tail (uA) | Ratio | Po (uW) | Phase noise (dBc/Hz) |
|---|---|---|---|---|---|
| ss_hot | 38.57 | 26.27 | 1.47 | 14.33 | -138.99 |
| ss_cold | 24.97 | 16.06 | 1.55 | 5.36 | -136.80 |
| ff_cold | 31.99 | 16.80 | 1.90 | 8.63 | -140.38 |

At tt a held-tail run of the search stopped on a too small step at its first point, so that corner gave no figure.

- Cause: with like resistors the carrier follows the constant-gm current squared, and that current is lowest at ss_cold (about 0.74 of tt). The rhigh had lifted the set-point there by its negative temperature coefficient and its wcs value. Po at ss_cold fell below the 6 uW or so that gives -137 dBc/Hz with that corner's 1 + F of 14.2. Raising the set-point alone by the 6% that this needs would raise the regulated tail about as much, which takes ss_hot from 1.47 to about 1.39, below the start-up ratio of 1.4.
- Fix: RSET rises to 20.4k (1u x 78.5u) and the clamp to 2.3 times the reference current (MP3 and MPC3 at 92u), so the carrier and the clamp rise together. The replica of the steering pair follows the clamp at a fifth of its current. The figures of the final design are in the README.
