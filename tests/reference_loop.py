import numpy as np


def modulate(signal):
    """Second-order discrete-time modulator, (1 - z^-1)^2 noise shaping, 0/1 output."""
    first = second = 0.0
    out = np.empty(len(signal), dtype=int)
    for k, value in enumerate(signal.tolist()):
        decision = 1.0 if second >= 0 else -1.0
        first += value - decision
        second += first - decision
        out[k] = decision > 0
    return out
