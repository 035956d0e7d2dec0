#!/usr/bin/env python3
# ==============================================================================================
# idle_post.py  active-idle leakage figures
# ==============================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from leakage_post import mean_over  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

ROWS = COLUMNS = 16
BITS = ROWS * COLUMNS
EARLY = (0.09e-6, 0.10e-6)
LATE = (0.9e-6, 1.0e-6)
HIGH = 0.9      # share of VDD that CS and WLB must hold


# --- state checks -----------------------------------------------------------------------------
def check_state(w, t0, t1):
    """Raises unless, over [t0, t1], the clock is stopped low, PDA is low, every CS and WLB is
    high and every cell holds the checkerboard (D of row r, column c is (r + c) odd)."""
    t = w["time"]
    inside = [k for k, x in enumerate(t) if t0 <= x <= t1]
    if len(inside) < 2:
        raise ValueError(f"fewer than two points in [{t0}, {t1}]")
    vdd = min(w["vdd"][k] for k in inside)
    if max(w["clk"][k] for k in inside) > 0.1 * vdd:
        raise ValueError("the clock is not stopped low")
    if max(w["xdut.pda"][k] for k in inside) > 0.1 * vdd:
        raise ValueError("PDA is not low: the macro is not in active idle")
    for name in [f"xdut.cs{b}" for b in range(COLUMNS)] + [f"xdut.wlb{r}" for r in range(ROWS)]:
        if name not in w:
            raise ValueError(f"{name} not recorded")
        if min(w[name][k] for k in inside) < HIGH * vdd:
            raise ValueError(f"{name} is not high")
    for r in range(ROWS):
        for c in range(COLUMNS):
            name = f"xdut.xcore.xr{r}c{c}_d"
            if name not in w:
                raise ValueError(f"{name} not recorded")
            if (w[name][inside[-1]] > vdd / 2) != bool((r + c) % 2):
                raise ValueError(f"cell {r}, {c} does not hold the checkerboard")


# --- figures ----------------------------------------------------------------------------------
def figures(w, early=EARLY, late=LATE):
    t = w["time"]
    check_state(w, early[0], late[1])
    i_vdd = [-x for x in w["i(vvdd)"]]
    i_vdd2 = [-x for x in w["i(vvdd2)"]]
    total = [a + b for a, b in zip(i_vdd, i_vdd2)]
    i_early = mean_over(t, total, *early)
    i_late = mean_over(t, total, *late)
    if i_late <= 0:
        raise ValueError(f"the supplies deliver no current ({i_late:.3e} A)")
    return {"idle_na_per_bit": i_late / BITS * 1e9,
            "idle_change_pct": abs(i_late - i_early) / i_late * 100,
            "idle_vdd_ua": mean_over(t, i_vdd, *late) * 1e6,
            "idle_vdd2_ua": mean_over(t, i_vdd2, *late) * 1e6,
            "idle_vddp_v": mean_over(t, w["xdut.vddp"], *late)}


def main(folder):
    need = ["time", "clk", "vdd", "i(vvdd)", "i(vvdd2)", "xdut.vddp", "xdut.pda"]
    f = figures(read_wrdata(os.path.join(folder, "idle.txt"), need))
    print(f"idle_na_per_bit = {f['idle_na_per_bit']:.4f}")
    print(f"idle_change_pct = {f['idle_change_pct']:.3f}")
    print(f"idle_vdd_ua = {f['idle_vdd_ua']:.4f}")
    print(f"idle_vdd2_ua = {f['idle_vdd2_ua']:.4f}")
    print(f"idle_vddp_v = {f['idle_vddp_v']:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
