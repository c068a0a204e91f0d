# Power-up record stopped on a too small step

The first power-up runs (`make powerup`, 2026-12-25 from 08:10 UTC) stopped after 1.8 to 36 us with "Timestep too small ... trouble with node xdut.xbias.vs". The record needs 600 us of the whole macro, so it runs with reltol=1e-3 and a 0.25 ns step, where the sign-off runs use reltol=1e-4.

- Cause: vs is the start-up node of hodxo_bias. Once the reference runs, MSN holds it a few millivolts above vss against the weak MSP, so the node sits with almost no capacitance at Vds near zero. At the looser tolerance the trapezoidal rule rings there, and Gear fails to converge within its 10 iterations of a time point. It has not stopped a sign-off run, whose tolerance is ten times tighter.
- Tried on 40 us of the ss_cold deck (/work/scratch runs, not kept): trapezoidal with abstol=1e-10, with gmin=1e-10, with itl4=100, with 1 fF from every node (cshunt) and with xmu=0.49 all stopped between 9.5 and 15 us. Trapezoidal with xmu=0.4 ran through, but its damping read the mean square of the drain swing 5% low and the OTA ramp 3.5% slow against Gear at reltol=1e-4.
- Fix: benches/powerup.sp runs Gear with reltol=1e-3, abstol=1e-10 and itl4=100. It ran the 40 us through, and over the 20 us that the run at reltol=1e-4 covered it stays within 1.7% of its mean square and 0.3% of its OTA output, at about half the CPU time. The circuit is unchanged.
