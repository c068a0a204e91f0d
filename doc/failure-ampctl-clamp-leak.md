# Start-up tail 1.1% short of the clamp

In the first cut of hodxo_ampctl the tail master received 1.1% less than iclamp with the detector at zero swing. The start-up tail must equal the clamp, because the loop gain of the core is designed at that current.

## Cause
- The PMOS steering pair splits iclamp between itail and a dump to vss. With the OTA output low, the reference side of the pair must carry nothing.
- The reference device was 20 um / 1 um with 15 kohm of degeneration. At zero swing it still conducted in weak inversion and took 1.1% of iclamp to vss.

## Fix
- We widened both steering devices to 40 um / 1 um, cut the degeneration to 10 kohm and tied their wells to the common source node (iclamp).
- The reference gate moved to the ibdet level near 1.13 V, which keeps the reference side off at zero swing and still gives the V-to-I about 24 uS.
- The zero-swing tail is now iclamp within 0.09%, and 90% of a step arrives in 0.9 us.

These figures come from runs of hodxo_ampctl alone at tt made while it was designed, with bench currents in place of hodxo_bias. The project's loopgain bench prints the start-up tail at every corner.
