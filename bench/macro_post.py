#!/usr/bin/env python3
# ==============================================================================================
# macro_post.py  figures of a whole-macro transient
# ==============================================================================================
import bisect
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import crossings, read_wrdata, time_where, value_at  # noqa: E402

BITS = 16
ROWS = 16
C1_ON = 0.3
C1_OPEN = 0.5
REQUEST = ([f"xdut.ar{i}" for i in range(4)] + ["xdut.rd", "xdut.wr"] +
           [f"xdut.dr{i}" for i in range(BITS)] + [f"xdut.bmr{i}" for i in range(BITS)])


def read_accesses(path):
    rows = []
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    for r in csv.DictReader(lines):
        op = r["op"]
        if op not in ("R", "W"):
            raise ValueError(f"{path}: unknown op {op!r}")
        rows.append({"op": op, "clk": float(r["clk_ns"]) * 1e-9, "addr": int(r["addr"]),
                     "word": int(r["word"], 16)})
    if not rows:
        raise ValueError(f"{path}: no accesses")
    return rows


def clock_edge(w, half, nominal):
    """The CLK pin's rising 50 % crossing within 1 ns of the nominal edge."""
    hits = crossings(w["time"], w["clk"], half, True, nominal - 1e-9, nominal + 1e-9)
    if len(hits) != 1:
        raise ValueError(f"no single clock edge near {nominal * 1e9:.1f} ns")
    return hits[0]


def figures(w, accesses, period=10e-9):
    t = w["time"]
    vdd = max(w["vdd"])
    half = vdd / 2
    out = {"errors": 0, "access_ns": 0.0, "access_edges": 0, "wl_pulse_errors": 0,
           "sae_pulse_errors": 0, "bl_diff_at_wl_mv": 0.0, "bl_swing_max_v": 0.0}
    dv_sae = []
    reads = [a for a in accesses if a["op"] == "R"]
    if not reads:
        raise ValueError("the access table has no read")
    for p, a in zip(reads, reads[1:]):
        if a["word"] != p["word"] ^ (1 << BITS) - 1:
            raise ValueError(f"read at {a['clk'] * 1e9:.1f} ns: its word is not the complement of "
                             "the read before it, so a held Q could pass for a read (DR-5)")
    for a in accesses:
        tc = clock_edge(w, half, a["clk"])
        t_end = tc + period
        if value_at(t, w["rdy"], tc) < half:
            out["errors"] += BITS
            continue
        wl_falls = sum(len(crossings(t, w[f"xdut.wlb{r}"], half, False, tc, t_end)) for r in range(ROWS))
        sae_rises = crossings(t, w["xdut.sae"], half, True, tc, t_end)
        if wl_falls != 1:
            out["wl_pulse_errors"] += 1
        if len(sae_rises) != (1 if a["op"] == "R" else 0):
            out["sae_pulse_errors"] += 1
        if a["op"] != "R":
            continue
        first = a is reads[0]
        for b in range(BITS):
            want = (a["word"] >> b) & 1
            q = w[f"q{b}"]
            edges = crossings(t, q, half, bool(want), tc, t_end)
            got = int(value_at(t, q, t_end) > half)
            held = int(value_at(t, q, tc) > half) == want
            if first and not edges and held and got == want:
                continue    # the first read's Q before is the power-up state, not a read word
            if not edges or got != want:
                out["errors"] += 1
                continue
            out["access_edges"] += 1
            out["access_ns"] = max(out["access_ns"], (edges[-1] - tc) * 1e9)
        wl = crossings(t, w[f"xdut.wlb{a['addr']}"], half, False, tc, t_end)
        if wl:
            out["bl_diff_at_wl_mv"] = max(out["bl_diff_at_wl_mv"], 1e3 * max(
                abs(value_at(t, w[f"xdut.bl{c}"], wl[0]) - value_at(t, w[f"xdut.blb{c}"], wl[0]))
                for c in range(BITS)))
        for c in range(BITS):
            bl, blb = w[f"xdut.bl{c}"], w[f"xdut.blb{c}"]
            top = max(value_at(t, bl, tc), value_at(t, blb, tc))
            low = min(min(bl[k], blb[k]) for k in range(len(t)) if tc <= t[k] <= t_end)
            out["bl_swing_max_v"] = max(out["bl_swing_max_v"], top - low)
        if sae_rises:
            ts = sae_rises[0]
            dv_sae += [abs(value_at(t, w[f"xdut.bl{c}"], ts) - value_at(t, w[f"xdut.blb{c}"], ts))
                       for c in range(BITS)]
    out["dv_sae_min_mv"] = 1e3 * min(dv_sae) if dv_sae else 0.0
    out["dv_sae_max_mv"] = 1e3 * max(dv_sae) if dv_sae else 0.0
    t_first = accesses[0]["clk"] - period / 2
    c1 = [w[n] for n in w if n.startswith("xdut.xcore.") and n.endswith("_c1")]
    if not c1:
        raise ValueError("no C1 node recorded")
    pre_on = [p < half for p in w["xdut.preb"]]
    out["pre_c1_overlap_ns"] = 1e9 * time_where(
        t, lambda k: pre_on[k] and any(c[k] > C1_ON for c in c1), t_first)
    out["wden_pre_overlap_ns"] = 1e9 * time_where(
        t, lambda k: pre_on[k] and w["xdut.wden"][k] > half, t_first)
    out.update(request_figures(w, accesses, half, period))
    out.update(pre_latency(w, accesses, half, period))
    return out


def loop_figures(w, accesses, half, period, row=ROWS - 1, far=BITS - 1):
    """The replica loop in the first read of the far row: WLEN's width, how long the far column's
    C1 stays above C1_OPEN, that column's |BL - BLB| at SAE, and the largest swing of columns 0
    and far."""
    t = w["time"]
    read = next((a for a in accesses if a["op"] == "R" and a["addr"] == row), None)
    if read is None:
        raise ValueError(f"no read of row {row}")
    tc = clock_edge(w, half, read["clk"])
    t_end = tc + period

    def first(name, level, rising, after):
        hits = crossings(t, w[name], level, rising, after, t_end)
        if not hits:
            raise ValueError(f"{name} does not cross {level:.2f} V in the read at "
                             f"{tc * 1e9:.1f} ns")
        return hits[0]

    wlen_up = first("xdut.wlen", half, True, tc)
    c1 = f"xdut.xcore.xr{row}c{far}_c1"
    c1_up = first(c1, C1_OPEN, True, tc)
    top = value_at(t, w["xdut.vddp"], tc)
    low = min(w[f"xdut.{line}{c}"][k] for line in ("bl", "blb") for c in (0, far)
              for k in range(len(t)) if tc <= t[k] <= t_end)
    out = {"wlen_width_ns": 1e9 * (first("xdut.wlen", half, False, wlen_up) - wlen_up),
           "far_c1_high_ns": 1e9 * (first(c1, C1_OPEN, False, c1_up) - c1_up),
           "loop_swing_v": top - low}
    # a read without SAE has no differential at SAE; its errors row already counts it
    sae = crossings(t, w["xdut.sae"], half, True, tc, t_end)
    if sae:
        out["dv_sae_far_mv"] = 1e3 * abs(value_at(t, w[f"xdut.bl{far}"], sae[0]) -
                                         value_at(t, w[f"xdut.blb{far}"], sae[0]))
    return out


def pre_latency(w, accesses, half, period):
    """CLK pin falling to PRE rising (the access reported closed), latest and earliest over every
    access: the input delay that the flow's SDC gives PRE."""
    t = w["time"]
    late, early = 0.0, float("inf")
    for a in accesses:
        tc = clock_edge(w, half, a["clk"])
        fall = crossings(t, w["clk"], half, False, tc, tc + period)
        if not fall:
            raise ValueError(f"no CLK fall after the edge at {tc * 1e9:.1f} ns")
        rise = crossings(t, w["xdut.pre"], half, True, fall[0], tc + period)
        if not rise:
            raise ValueError(f"PRE does not rise after the CLK fall at {fall[0] * 1e9:.1f} ns")
        late = max(late, rise[0] - fall[0])
        early = min(early, rise[0] - fall[0])
    return {"pre_latency_max_ns": late * 1e9, "pre_latency_min_ns": early * 1e9}


def request_figures(w, accesses, half, period):
    """Changes of the latched request while any word line is open, and the least time from the
    last change of the request to the rising edge that takes it."""
    t = w["time"]
    wl_open = [any(w[f"xdut.wlb{r}"][k] < half for r in range(ROWS)) for k in range(len(t))]
    changes = []
    for n in REQUEST:
        changes += crossings(t, w[n], half, True) + crossings(t, w[n], half, False)
    under_wl = 0
    for tx in changes:
        k = max(0, min(len(t) - 2, int(_index(t, tx))))
        if wl_open[k] or wl_open[k + 1]:
            under_wl += 1
    margin = float("inf")
    for a in accesses:
        tc = clock_edge(w, half, a["clk"])
        before = [tx for tx in changes if tc - period < tx < tc]
        if before:
            margin = min(margin, tc - max(before))
    return {"req_changes_under_wl": under_wl,
            "req_setup_min_ns": 1e9 * margin if margin != float("inf") else period * 1e9}


def _index(t, tx):
    """Index k with t[k] <= tx < t[k + 1]."""
    return bisect.bisect_right(t, tx) - 1


def main(folder, table):
    need = ["time", "clk", "vdd", "rdy", "xdut.sae", "xdut.preb", "xdut.wden", "xdut.pre",
            "xdut.wlen", "xdut.vddp", f"xdut.xcore.xr{ROWS - 1}c{BITS - 1}_c1"]
    need += [f"q{b}" for b in range(BITS)] + [f"xdut.wlb{r}" for r in range(ROWS)]
    need += [f"xdut.bl{c}" for c in range(BITS)] + [f"xdut.blb{c}" for c in range(BITS)]
    need += REQUEST
    w = read_wrdata(os.path.join(folder, "macro.txt"), need)
    accesses = read_accesses(table)
    f = figures(w, accesses)
    f.update(loop_figures(w, accesses, max(w["vdd"]) / 2, 10e-9))
    if "dv_sae_far_mv" not in f:
        print(f"macro_post: no SAE in the first read of row {ROWS - 1}, so no dv_sae_far_mv",
              file=sys.stderr)
    for k in ("errors", "access_edges", "wl_pulse_errors", "sae_pulse_errors",
              "req_changes_under_wl"):
        print(f"{k} = {f[k]}")
    for k in ("access_ns", "pre_c1_overlap_ns", "wden_pre_overlap_ns", "bl_swing_max_v",
              "req_setup_min_ns", "pre_latency_max_ns", "pre_latency_min_ns", "wlen_width_ns",
              "far_c1_high_ns", "loop_swing_v"):
        print(f"{k} = {f[k]:.4f}")
    for k in ("bl_diff_at_wl_mv", "dv_sae_min_mv", "dv_sae_max_mv", "dv_sae_far_mv"):
        if k in f:
            print(f"{k} = {f[k]:.2f}")


if __name__ == "__main__":
    table = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/macro_accesses.csv"
    main(os.environ.get("SIGNOFF_DIR", "."), table)
