# Isolbox that Magic can't extract

The schematic of hodxo_osc held the pair's isolated p-well as a kit isolbox device (XD1, pw to vdd and vss). Magic has no extraction rule for the isolbox, so `signoff extract` refused the drawn core ("Magic can't extract the isolbox of hodxo_core"), and its KLayout route refused the schematic device ("neither a defined subcircuit nor a device of the kit").

- Cause: an isolbox is a well structure (nBuLay under a p-well ringed by NWell), not a drawn device that Magic recognises.
- Fix: XD1 leaves the schematic, and the layout draws the isolated p-well with its NWell ring tied to vdd and its own p-tie ring tied to pw. The junction capacitance of the well is then left out of both netlists. Because pw carries only the common-mode part of the swing, the figures do not move: loop_gain 4.40627 before and after at tt and 4.90724 against 4.90725 at ss_hot, phase_noise -140.113 against -140.114 dBc/Hz at tt and -138.675 against -138.676 at ss_hot (`signoff sim signoff/hodxo.toml loopgain` and `phasenoise` at each corner, on the schematic with and without XD1).
