# Power-up record stopped on a too small step

The power-up record needs some 400 us of the whole macro, so the first runs (`make powerup`, 2026-12-25 from 08:10 UTC) used reltol=1e-3 and a 0.25 ns step, where the sign-off runs use reltol=1e-4. Every one stopped after 3.5 to 64 us with "Timestep too small ... trouble with node xdut.xbias.vs".

- Cause: vs is the start-up node of hodxo_bias, which MSN holds some 32 mV above vss against the weak MSP. A rerun of the failing ss_cold deck with every node saved shows the last steps at 0.25 ns while the squarer's output stage and the PLL inverter switch (xsq_zb moving by 1 V in one step) and vdd dips by 0.3 mV behind its 1 ohm. At the looser tolerance the step is not cut at these edges, and Newton then fails at vs, the node with the least capacitance that the supply reaches.
- Tried on 12 to 40 us of the tt and ss_cold decks (runs outside the project, not kept): the trapezoidal rule with abstol=1e-10, gmin=1e-10, itl4=100, 1 fF from every node (cshunt), xmu=0.49 or reltol=5e-4, and Gear with reltol=1e-3, abstol=1e-10 and itl4=100, with trtol=2, with 100 pF on vdd, or with an interpolated output every 20 ns. Each stopped in a short test or in the record. The trapezoidal rule with xmu=0.4 ran through, but its damping read the mean square of the drain swing 5% low and the OTA ramp 3.5% slow against Gear at reltol=1e-4.
- Fix: benches/powerup.sp keeps the sign-off tolerance (Gear, reltol=1e-4) with itl4=100 and a print step equal to the 0.25 ns largest step, and benches/powerup.py brings the record down to one point every 20 ns. This costs about twice the CPU time of reltol=1e-3, so the records are 400 us at tt and 300 us at ss_cold. The circuit is unchanged.

Later (doc/failure-powerup-looser-steps.md): the node that ngspice names is only the first of its node list that has not converged, and xdut.xbias.vs is node 1; with hodxo_bias moved last the same stop names vdd. The stops are not traced to vs.
