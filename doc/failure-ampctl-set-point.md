# Set-point amplitude 45% high

The first cut of hodxo_ampctl made its set-point with ibset across 25 kohm of rppd, which in a DC sweep of the detector matched a drain amplitude of 0.26 V. In a transient at 76.8 MHz the regulated drain amplitude came out at 0.38 V.

## Cause
- The source-follower peak detector loses more at 76.8 MHz than at DC. Its hold capacitor is charged only near the crest, for a small part of each 13 ns period, while its bias current discharges it for the rest.
- The set-point replica sees DC and none of this loss, so the loop raised the swing until the detected level caught up.

## Fix
- We cut the set-point resistor to 16.5 kohm (rppd 1 um x 63.6 um).
- The set-point drain amplitude is then 0.264 V at tt, 0.305 V at ss_hot, 0.286 V at ss_cold and 0.231 V at ff_cold, in transients of hodxo_ampctl with a 76.8 MHz drain swing from a bench source, made while the block was designed.
- The replica keeps the same rppd and the same constant-gm current as the detector, so the loss ratio and not the absolute level sets the spread over corners.
