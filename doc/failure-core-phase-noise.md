# Phase noise of the first cut missed at ss_cold

The first cut of hodxo_osc gave -136.99 dBc/Hz at 100 kHz at tt and -134.44 dBc/Hz at ss_cold (`signoff sim signoff/hodxo.toml phasenoise --corner tt` and `--corner ss_cold`, first cut), against at most -135. 1 + F was 17.1 and 21.0, and Po 8.8 and 4.7 uW.

- Cause, noise: the tail sinks M3/M4 fed their full drain noise into xp and xn, about half of the core EMF at tt. The drain loads R5/R6 gave 30% and the pair 20%.
- Cause, carrier: the set-point was ibset across an rppd, and ibset is the constant-gm current, so the set-point fell as 1/R over corners while the loop holds the drain swing. The motional current fell from 296 uA at tt to 216 uA at ss_cold.
- Fix, noise: each sink has 600 ohm of rppd under its source, and the master 12 kohm, so the mirror ratio holds at x20. With gm Rs near 2 the sink noise falls well below its undegenerated level. A first try with 917 ohm cut it further but left the sinks in triode at ss_hot and 3.0 V (doc/failure-pushing-sink-triode.md).
- Fix, carrier: the set-point resistor RSET is an rhigh of 18.3 kohm in place of the rppd, so the set-point no longer falls with the rppd's spread and TC. Po now lies between 10.0 and 12.9 uW over the four corners. RLIFT rises to 77.6 kohm, because the master drop lifts the V-to-I's working point and vref must follow it.
- Result: see the README's results table. The drain loads and the pair now give most of the EMF.
