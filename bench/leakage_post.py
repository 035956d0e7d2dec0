#!/usr/bin/env python3
# ==============================================================================================
# leakage_post.py  standby leakage figures in power-down
# ==============================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import read_wrdata  # noqa: E402

BITS = 256
EARLY = (0.09e-6, 0.10e-6)
LATE = (0.9e-6, 1.0e-6)
BEFORE = (0.95e-6, 1.0e-6)      # VDDP's slope with the fixture off
AFTER = (1.01e-6, 1.05e-6)      # and with it feeding VDDP
SWITCH = "@m.xdut.xpwr.xsw.msky130_fd_pr__pfet_01v8"


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] by trapezoids on the recorded points inside it."""
    pts = [(a, b) for a, b in zip(t, y) if t0 <= a <= t1]
    if len(pts) < 2:
        raise ValueError(f"fewer than two points in [{t0}, {t1}]")
    area = sum((p[0] - q[0]) * (p[1] + q[1]) / 2 for q, p in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def slope_over(t, y, t0, t1):
    """Least-squares slope of y over the recorded points in [t0, t1]."""
    pts = [(a, b) for a, b in zip(t, y) if t0 <= a <= t1]
    if len(pts) < 3:
        raise ValueError(f"fewer than three points in [{t0}, {t1}]")
    tm = sum(a for a, _ in pts) / len(pts)
    ym = sum(b for _, b in pts) / len(pts)
    return sum((a - tm) * (b - ym) for a, b in pts) / sum((a - tm) ** 2 for a, _ in pts)


def switch_current(w):
    """Current the switch device delivers into VDDP: its channel current, less the drain
    junction's (bulk to drain), plus GIDL; the sum matches a 0 V source in series with it."""
    return [a - b + c for a, b, c in zip(w[f"{SWITCH}[id]"], w[f"{SWITCH}[ibd]"],
                                         w[f"{SWITCH}[igidl]"])]


def vddp_capacitance(w):
    """C of VDDP from the fixture's current and the change of VDDP's slope it makes."""
    t = w["time"]
    i_fix = mean_over(t, w["i(vcfix)"], *AFTER)
    step = slope_over(t, w["xdut.vddp"], *AFTER) - slope_over(t, w["xdut.vddp"], *BEFORE)
    if i_fix <= 0 or step <= 0:
        raise ValueError(f"the fixture does not charge VDDP ({i_fix:.3e} A, {step:.3e} V/s)")
    return i_fix / step


def figures(w, early=EARLY, late=LATE):
    t = w["time"]
    # current the two supplies deliver (ngspice's i(V) flows into the + terminal)
    total = [-(a + b) for a, b in zip(w["i(vvdd)"], w["i(vvdd2)"])]
    i_early = mean_over(t, total, *early)
    i_late = mean_over(t, total, *late)
    if i_late <= 0:
        raise ValueError(f"the supplies deliver no current ({i_late:.3e} A)")
    tenth = (late[1] - late[0]) / 10        # the first and last tenths of the late window
    v = w["xdut.vddp"]
    v0 = mean_over(t, v, late[0], late[0] + tenth)
    v1 = mean_over(t, v, late[1] - tenth, late[1])
    slope = (v1 - v0) / (late[1] - late[0] - tenth)
    ao = [n for n in w if n.startswith("xdut.xdec.x") or n == "xdut.sae" or
          (n.startswith("xdut.xsa") and n.endswith((".outt", ".outf")))]
    if not ao:
        raise ValueError("no always-on input recorded")
    vdd = mean_over(t, w["vdd"], late[1] - tenth, late[1])
    ends = [mean_over(t, w[n], late[1] - tenth, late[1]) for n in ao]
    from_rail = max(min(abs(x), abs(vdd - x)) for x in ends)
    if abs(mean_over(t, w["i(vcfix)"], *late)) > 1e-3 * i_late:
        raise ValueError("the capacitance fixture leaks into VDDP during the late window")
    c_vddp = vddp_capacitance(w)
    return {"leak_na_per_bit": i_late / BITS * 1e9,
            "switch_na": mean_over(t, switch_current(w), *late) * 1e9,
            "vddp_c_pf": c_vddp * 1e12,
            "cdvdt_pct": abs(c_vddp * slope) / i_late * 100,
            "leak_change_pct": abs(i_late - i_early) / i_late * 100,
            "vddp_v": v1, "vddp_slope_mv_per_us": slope * 1e3 * 1e-6,
            "ao_input_from_rail_mv": from_rail * 1e3}


def main(folder):
    need = ["time", "vdd", "i(vvdd)", "i(vvdd2)", "xdut.vddp", "i(vcfix)"] + \
        [f"{SWITCH}[{n}]" for n in ("id", "ibd", "igidl")]
    f = figures(read_wrdata(os.path.join(folder, "leakage.txt"), need))
    print(f"leak_na_per_bit = {f['leak_na_per_bit']:.4f}")
    print(f"leak_change_pct = {f['leak_change_pct']:.3f}")
    print(f"vddp_v = {f['vddp_v']:.4f}")
    print(f"vddp_slope_mv_per_us = {f['vddp_slope_mv_per_us']:.4f}")
    print(f"ao_input_from_rail_mv = {f['ao_input_from_rail_mv']:.3f}")
    print(f"switch_na = {f['switch_na']:.4f}")
    print(f"vddp_c_pf = {f['vddp_c_pf']:.3f}")
    print(f"cdvdt_pct = {f['cdvdt_pct']:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
