#!/usr/bin/env python3
# ==============================================================================================
# wakeup_post.py  wake-up, retention and t_rst figures
# ==============================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from macro_post import BITS, clock_edge, read_accesses  # noqa: E402
from leakage_post import mean_over  # noqa: E402
from waveforms import crossings, read_wrdata, value_at  # noqa: E402

PERIOD = 10e-9
ISOLATE = 1e-9      # RDY's isolation gate may take this long after PDA rises to pull it low


# A read of the access table is taken at its clock edge if RDY is high there; its word is Q one
# period later.
def word_at(w, tx, half):
    return sum(int(value_at(w["time"], w[f"q{b}"], tx) > half) << b for b in range(BITS))


def figures(w, accesses):
    t = w["time"]
    half = max(w["vdd"]) / 2
    pd_up = crossings(t, w["pd"], half, True)
    pd_down = crossings(t, w["pd"], half, False)
    if len(pd_up) != 1 or not pd_down or pd_down[-1] <= pd_up[0]:
        raise ValueError("PD does not rise once and then fall")
    t_up, t_down = pd_up[0], pd_down[-1]
    c1 = [w[n] for n in w if n.endswith("_c1")]
    if not c1:
        raise ValueError("no C1 node recorded")
    for name in ("xdut.pda", "i(vvdd)", "rdy"):
        if name not in w:
            raise ValueError(f"{name} not recorded")
    pda_up = crossings(t, w["xdut.pda"], half, True, t_up)
    pda_down = crossings(t, w["xdut.pda"], half, False, t_down)
    if not pda_up or pda_up[0] >= t_down or not pda_down:
        raise ValueError("PDA does not rise in the power-down and fall after it")
    in_pd = [k for k in range(len(t)) if pda_up[0] + ISOLATE <= t[k] <= pda_down[0]]
    i_vdd = [-x for x in w["i(vvdd)"]]
    out = {"vddp_at_pd_fall_v": value_at(t, w["xdut.vddp"], t_down),
           "c1_pd_max_v": max(c[k] for c in c1 for k in range(len(t)) if t_up <= t[k] <= t_down),
           "rdy_pd_max_v": max(w["rdy"][k] for k in in_pd),
           "trst_ns": (pda_down[0] - t_down) * 1e9,
           "trst_vdd_ua": mean_over(t, i_vdd, t_down, pda_down[0]) * 1e6,
           "wakeup_errors": 0, "wakeup_ns": None}
    if out["trst_vdd_ua"] <= 0:
        raise ValueError(f"VDD delivers no current during t_rst ({out['trst_vdd_ua']:.3g} uA)")
    first = None
    for a in sorted((a for a in accesses if a["op"] == "R"), key=lambda a: a["clk"]):
        tc = clock_edge(w, half, a["clk"])
        if tc + PERIOD > t[-1]:
            raise ValueError(f"the record ends before the read at {a['clk'] * 1e9:.1f} ns is done")
        want = a["word"]
        if value_at(t, w["rdy"], tc) < half:
            continue
        got = word_at(w, tc + PERIOD, half)
        if got != want:
            out["wakeup_errors"] += 1
        if tc > t_down and first is None:
            first = tc
            edges = [e for b in range(BITS)
                     for e in crossings(t, w[f"q{b}"], half, bool((want >> b) & 1), tc, tc + PERIOD)]
            if len(edges) != BITS:
                out["wakeup_errors"] += 1
            elif not out["wakeup_errors"]:
                out["wakeup_ns"] = (max(edges) - t_down) * 1e9
    if first is None:
        out["wakeup_errors"] += 1
    if out["wakeup_errors"]:
        out["wakeup_ns"] = None
    return out


def main(folder, table):
    need = ["time", "clk", "vdd", "rdy", "pd", "xdut.vddp", "xdut.pda", "i(vvdd)"] + \
        [f"q{b}" for b in range(BITS)]
    f = figures(read_wrdata(os.path.join(folder, "wakeup.txt"), need), read_accesses(table))
    print(f"vddp_at_pd_fall_v = {f['vddp_at_pd_fall_v']:.4f}")
    print(f"c1_pd_max_v = {f['c1_pd_max_v']:.4f}")
    print(f"rdy_pd_max_v = {f['rdy_pd_max_v']:.4f}")
    print(f"trst_ns = {f['trst_ns']:.3f}")
    print(f"trst_vdd_ua = {f['trst_vdd_ua']:.2f}")
    print(f"wakeup_errors = {f['wakeup_errors']}")
    if f["wakeup_ns"] is not None:
        print(f"wakeup_ns = {f['wakeup_ns']:.3f}")


if __name__ == "__main__":
    table = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/wakeup_accesses.csv"
    main(os.environ.get("SIGNOFF_DIR", "."), table)
