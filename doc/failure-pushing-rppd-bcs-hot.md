# Pushing at ss_hot with rppd at bcs

With the revised amplitude control (rppd set-point, clamp at 2.3 Iref) the regulated tail at ss_hot rose from 24.78 to 28.65 uA. `signoff sim signoff/hodxo.toml pushing` at ss_hot (2026-12-25 from 14:52 UTC) gave 17.19 ppm against the limit of 20, where the first design gave 6.59. The crossings of the resistor types then gave far more (`signoff sim signoff/crossings.toml pushing`, from 15:22 UTC):

| Corner | Regulated tail at 3.0 and 3.6 V (uA) | Im(Zc) at 3.0 and 3.6 V (ohm) | Pushing (ppm) |
|---|---|---|---|
| ss_hot | 28.65, 27.82 | 823.9, 810.2 | 17.19 |
| ss_hot_res_bcs (rppd and rhigh at bcs) | 35.36, 33.77 | 607.7, 549.1 | 73.31 |
| ss_hot_rppd_bcs (rppd at bcs) | | | 72.24 |

- Cause: at 125 C with rppd at bcs the constant-gm current is 1.49 times that of ss_hot, and the regulated tail follows it. Each tail sink then carries about 0.7 mA over 540 ohm of degeneration, while vgb sat 1.45 V below vdd and the pair kept 1.87 V of Vds. At 3.0 V the sinks fall into triode, their output resistance loads xp and xn, and both the regulated tail and Im(Zc) move with the supply. The detector held the motional current within 0.6% between the two supplies, so the tail moved because the core's gain did. This is the case of doc/failure-pushing-sink-triode.md at a larger current.
- Fix: the gate-bias resistor RG of hodxo_bias falls from 150u to 91.5u (38.8k to 23.7k), so vgb sits 1.25 to 1.37 V below vdd instead of 1.38 to 1.55 V. The pair gives up about 0.15 V of its Vds to the sinks. On the same netlists in another work tree (from 15:34 UTC) pushing became 2.11 ppm at ss_hot and 7.25 ppm at ss_hot_res_bcs. The figures of the final design are in the README and in doc/design_review.rst.
