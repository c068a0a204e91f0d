import math

F0 = 76.8e6  # Hz
OMEGA0 = 2 * math.pi * F0
RM = 200.0  # ohm
Q = 2000.0  # unloaded
Q_BENCH = 50.0  # de-Qed for transient benches
C0 = 1e-12  # feedthrough, F
C_PAD = 0.5e-12  # each pin to ground, F


def lm(q=Q):
    return q * RM / OMEGA0


def cm(q=Q):
    return 1 / (OMEGA0 * q * RM)
