# Tie rows without diffusion around their contacts

The first drawing of hodxo_osc painted every tie row as a bare contact type (ptapc, hvptapc, hvntapc) 0.5 um wide. Magic's own DRC passed, but the kit's KLayout deck found 4,512 Cnt.c, 3,928 Cnt.g2 and 6 M1.c1 errors on the tie rows (`run_drc.py --mp=1 --no_density` on the oscillator cell alone, 2026-12-25).

- Cause: in Magic a contact type carries its diffusion only under the contact area. The cuts that Magic writes then sit on the edge of Activ and of Metal1, where the rows meet in a ring corner or end under a wider strap.
- Fix: the `tie` procedure of layout/hodxo_osc.tcl paints the diffusion 0.15 um beyond the contact row and Metal1 0.07 um beyond it. The oscillator cell and then hodxo_core pass the kit's deck with no error (`signoff run signoff/hodxo_core.toml`).
