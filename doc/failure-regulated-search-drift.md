# Regulated search stopped on a drifting end at ss_hot

With the degenerated tails and the rhigh set-point, the search of the regulated tail at ss_hot stopped at the top of its bracket (38.56 uA, the full clamp current). The detected swing stood 116 mV above the set-point and still rose 1.5 mV every 8 periods after three runs, so the run counted as unsettled and phasenoise gave no figure.

- Cause: at 125 C and full clamp current the detector's hold capacitor creeps for much longer than 40 periods. The motional current had settled (462.5 uA in the last two runs), and the sign of the error could not change.
- Fix: a run whose error is more than 20 windows of its own drift away from the set-point is kept for its sign. Runs near the set-point must still settle to 0.5 mV, so the regulated tail is found to the same tolerance as before (tests/test_regulation.py).
