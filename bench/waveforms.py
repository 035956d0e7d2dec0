# ==============================================================================================
# waveforms.py  waveform reading and edge finding
# ==============================================================================================
"""Waveform reading and edge finding shared by the benches' post scripts."""
import math


def read_wrdata(path, need=()):
    """A table written by ngspice's wrdata with wr_singlescale and wr_vecnames: a header line of
    names, then one row of numbers a time point. Returns {name: list}, names lower-case without
    the v( ) wrapper. Every row must be complete and finite; every name in need must be there."""
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise ValueError(f"{path}: empty file")
        names = [h.lower()[2:-1] if h.lower().startswith("v(") and h.endswith(")") else h.lower()
                 for h in header]
        cols = {n: [] for n in names}
        for k, line in enumerate(f, 2):
            if not line.strip():
                continue
            vals = line.split()
            if len(vals) != len(names):
                raise ValueError(f"{path}:{k}: {len(vals)} values for {len(names)} columns")
            for n, x in zip(names, vals):
                y = float(x)
                if not math.isfinite(y):
                    raise ValueError(f"{path}:{k}: {n} is not finite")
                cols[n].append(y)
    t = cols.get("time")
    if t is None or len(t) < 2:
        raise ValueError(f"{path}: no time column or too few points")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise ValueError(f"{path}: time is not increasing")
    missing = [n for n in need if n not in cols]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return cols


def crossings(t, y, level, rising, t0=-math.inf, t1=math.inf):
    """Times in [t0, t1] where y crosses level going up (rising) or down, linearly interpolated."""
    out = []
    for k in range(len(t) - 1):
        a, b = y[k] - level, y[k + 1] - level
        hit = (a < 0 <= b) if rising else (a > 0 >= b)
        if hit:
            tc = t[k] + (t[k + 1] - t[k]) * (-a) / (b - a)
            if t0 <= tc <= t1:
                out.append(tc)
    return out


def value_at(t, y, tx):
    """y at time tx, linearly interpolated; tx must lie within the record."""
    if not t[0] <= tx <= t[-1]:
        raise ValueError(f"time {tx} outside the record [{t[0]}, {t[-1]}]")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tx:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (tx - t[lo]) / (t[hi] - t[lo])


def time_where(t, cond, t0=-math.inf, t1=math.inf):
    """Total time in [t0, t1] over which cond(k) holds at both ends of a sample interval, plus half
    of each interval where it holds at one end."""
    total = 0.0
    for k in range(len(t) - 1):
        a, b = max(t[k], t0), min(t[k + 1], t1)
        if b <= a:
            continue
        total += (b - a) * (cond(k) + cond(k + 1)) / 2
    return total
