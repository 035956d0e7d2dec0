#!/usr/bin/env python3
# ==============================================================================================
# ncurve_post.py  N-curve figures of the bit cell
# ==============================================================================================
# N-curves after "Read stability and write-ability analysis of SRAM cells for nanometer
# technologies" (Grossar et al.), as used in "Cell stability analysis of conventional 6T dynamic
# 8T SRAM cell in 45nm technology", section 2.
import math
import os
import sys


def read_curve(path):
    """Two columns (V, I) as ngspice's wrdata writes them; any other line is an error."""
    v, i = [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            cols = line.split()
            if len(cols) != 2:
                raise ValueError(f"{path}:{n}: expected 2 columns, got {len(cols)}")
            x, y = float(cols[0]), float(cols[1])
            if not (math.isfinite(x) and math.isfinite(y)):
                raise ValueError(f"{path}:{n}: not a finite number")
            v.append(x)
            i.append(y)
    if len(v) < 3:
        raise ValueError(f"{path}: too few points ({len(v)})")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise ValueError(f"{path}: sweep voltage is not increasing")
    return v, i


def _crossing(v, i, start, rising):
    """First index k >= start where I crosses zero between k and k+1 in the given sense,
    and the interpolated voltage there."""
    for k in range(start, len(v) - 1):
        a, b = i[k], i[k + 1]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return k, v[k] + (v[k + 1] - v[k]) * (0 - a) / (b - a)
    raise ValueError("N-curve has no %s zero crossing after %.3f V" %
                     ("rising" if rising else "falling", v[start]))


def ncurve_metrics(v, i):
    """SVNM and WTV in volts, SINM and WTI in amperes, from the current I(V) that the sweep
    source injects into the node holding 0:
      A  first zero crossing, I going up (the read-disturbed '0', stable)
      B  next zero crossing, I going down (the trip point, unstable)
      C  next zero crossing, I going up (the node at the cell supply, stable '1')
      SVNM = V_B - V_A, SINM = max I on [A, B], WTV = V_C - V_B, WTI = min I on [B, C]"""
    if i[0] >= 0:
        raise ValueError("N-curve does not start below zero: the swept node is not the one holding 0")
    ka, va = _crossing(v, i, 0, rising=True)
    kb, vb = _crossing(v, i, ka + 1, rising=False)
    kc, vc = _crossing(v, i, kb + 1, rising=True)
    return {
        "svnm": vb - va,
        "sinm": max(i[ka + 1:kb + 1]),
        "wtv": vc - vb,
        "wti": min(i[kb + 1:kc + 1]),
    }


def worst(metrics_list):
    """The cell's figure is its weaker half: smallest SVNM, SINM, WTV; WTI closest to zero."""
    return {
        "svnm": min(m["svnm"] for m in metrics_list),
        "sinm": min(m["sinm"] for m in metrics_list),
        "wtv": min(m["wtv"] for m in metrics_list),
        "wti": max(m["wti"] for m in metrics_list),
    }


def main(folder):
    res = {}
    for mode in ("boost", "plain"):
        res[mode] = worst([ncurve_metrics(*read_curve(os.path.join(folder, f"nc_{half}_{mode}.txt")))
                           for half in ("a", "b")])
    b, p = res["boost"], res["plain"]
    print(f"svnm_mv = {b['svnm'] * 1e3:.2f}")
    print(f"svnm_unboosted_mv = {p['svnm'] * 1e3:.2f}")
    print(f"svnm_ratio = {b['svnm'] / p['svnm']:.4f}")
    print(f"sinm_ua = {b['sinm'] * 1e6:.3f}")
    print(f"sinm_unboosted_ua = {p['sinm'] * 1e6:.3f}")
    print(f"wtv_mv = {b['wtv'] * 1e3:.2f}")
    print(f"wtv_unboosted_mv = {p['wtv'] * 1e3:.2f}")
    print(f"wti_ua = {b['wti'] * 1e6:.3f}")
    print(f"wti_unboosted_ua = {p['wti'] * 1e6:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
