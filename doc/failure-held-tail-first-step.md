# Held-tail run stops at its first step

## Failure
At tt with rhigh at bcs and rppd at wcs, the fifth held-tail run of the search (master tail 19.92 uA) stopped with "Timestep too small" at 1.1 ps, right after its operating point. phasenoise, amploop and startmodel gave no figure there.

- A first fix reran such a run once with a 1 ns fall of the start source. It never ran: ngspice exits 1 on this failure, and the bench reported "exit 1" before it looked at the log, and matched "timestep too small" in one case only.
- With both mended, the 1 ns rerun stopped at the same point. The fall of the start source is not the cause.

## Cause
Newton does not converge on the first transient step from this one operating point. Nothing is wrong with the circuit: the same deck passes with the tail 0.01% higher, with gmin at 1e-13, or with half the largest step. More iterations per point (itl4 = 100) do not help.

## Fix
- The bench reads the log's own reason first and matches it in any case (hodxo/regulation.py, fatal_reason).
- A run that stops on a too small step is rerun once with half the largest step, 0.05 ns, at the same tail and start (run_held_tail). Only that run changes.
- On the failing deck, the runs that pass give an error of -0.075 to -0.134 mV and a motional current of 304.43 to 304.59 uA. The spread is 0.003 uA of tail at the error slope of 11 mV/uA, well inside the search's 0.1% tolerance.
