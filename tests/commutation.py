"""Phase waveforms of the commutator for synthetic runs."""

import numpy as np

# Each phase is off this long around every commutation edge, longer than the synthetic
# runs' time step, so that every edge lies inside its window.
GAP = 50e-9


def phases(time, spans, vdd):
    """p1 and p2 for integration spans (begin, end, fc): p1 first, whole periods."""
    p1 = np.zeros_like(time)
    p2 = np.zeros_like(time)
    for begin, end, fc in spans:
        for index in range(int(round((end - begin) * fc))):
            first = begin + index / fc
            middle = first + 0.5 / fc
            p1[(time > first + GAP) & (time < middle - GAP)] = vdd
            p2[(time > middle + GAP) & (time < first + 1 / fc - GAP)] = vdd
    return p1, p2
