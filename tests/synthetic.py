# ==============================================================================================
# synthetic.py  synthetic waveform edges
# ==============================================================================================
"""Edges for the synthetic waveforms of the unit tests."""


def step(t, t_edge, before, after, rise=50e-12):
    """A ramp of 50 ps from before to after, centred on t_edge."""
    if t <= t_edge - rise / 2:
        return before
    if t >= t_edge + rise / 2:
        return after
    return before + (after - before) * (t - t_edge + rise / 2) / rise


def ramp(t, t0, t1, a, b):
    """a before t0, b after t1, linear between."""
    if t <= t0:
        return a
    if t >= t1:
        return b
    return a + (b - a) * (t - t0) / (t1 - t0)
