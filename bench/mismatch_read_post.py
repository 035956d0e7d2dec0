#!/usr/bin/env python3
# ==============================================================================================
# mismatch_read_post.py  figures of the read-path mismatch bench
# ==============================================================================================
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import crossings, read_wrdata, value_at  # noqa: E402

BITS = 16


def read_table(path):
    """Reads of the deck: CLK edge (s), row and the word stored there."""
    with open(path) as f:
        rows = list(csv.DictReader(ln for ln in f if not ln.startswith("#")))
    reads = []
    for r in rows:
        if r["op"] != "R":
            raise ValueError(f"{path}: the mismatch deck only reads, found {r['op']!r}")
        reads.append({"clk": float(r["clk_ns"]) * 1e-9, "row": int(r["addr"]),
                      "word": int(r["word"], 16)})
    if not reads:
        raise ValueError(f"{path}: no reads")
    return reads


def toward_bit(high_side, low_side, bit):
    """Split in the direction that reads the stored bit: the BL side (BL, SN) stays high for a 1.
    Negative where the latch starts toward the wrong value."""
    return high_side - low_side if bit else low_side - high_side


def figures(w, reads, period=10e-9):
    t = w["time"]
    half = max(w["vdd"]) / 2
    out = {"errors": 0, "sae_pulse_errors": 0}
    latch = [float("inf")] * BITS
    bitline = [float("inf")] * BITS
    c1_peak = float("inf")
    for n, a in enumerate(reads):
        edges = crossings(t, w["clk"], half, True, a["clk"] - 1e-9, a["clk"] + 1e-9)
        if len(edges) != 1:
            raise ValueError(f"no single CLK edge near {a['clk'] * 1e9:.1f} ns")
        tc = edges[0]
        if value_at(t, w["pda"], tc) > half:
            raise ValueError(f"PDA is still high at the read at {tc * 1e9:.1f} ns")
        t_end = min(tc + period, t[-1])
        sae = crossings(t, w["sae"], half, True, tc, t_end)
        if len(sae) != 1:
            out["sae_pulse_errors"] += 1
            out["errors"] += 1
            continue
        ts = sae[0]
        got = sum(int(value_at(t, w[f"q{b}"], t_end) > half) << b for b in range(BITS))
        out["errors"] += int(got != a["word"])
        for c in range(BITS):
            bit = a["word"] >> c & 1
            latch[c] = min(latch[c], toward_bit(value_at(t, w[f"xsa{c}.sn"], ts),
                                                value_at(t, w[f"xsa{c}.snb"], ts), bit))
            bitline[c] = min(bitline[c], toward_bit(value_at(t, w[f"bl{c}"], ts),
                                                    value_at(t, w[f"blb{c}"], ts), bit))
            c1 = w[f"xcore.xr{a['row']}c{c}_c1"]
            c1_peak = min(c1_peak, max(c1[k] for k in range(len(t)) if tc <= t[k] <= t_end))
    if out["sae_pulse_errors"] == len(reads):
        raise ValueError("no read fired SAE once, so no split was taken")
    for c in range(BITS):
        out[f"latch_split_c{c}_mv"] = 1e3 * latch[c]
    out["latch_split_min_mv"] = 1e3 * min(latch)
    out["dv_sae_min_mv"] = 1e3 * min(bitline)
    out["c1_peak_min_v"] = c1_peak
    return out


def main(folder, table):
    reads = read_table(table)
    need = ["time", "clk", "vdd", "pda", "sae"]
    for c in range(BITS):
        need += [f"bl{c}", f"blb{c}", f"xsa{c}.sn", f"xsa{c}.snb", f"q{c}"]
        need += [f"xcore.xr{a['row']}c{c}_c1" for a in reads]
    w = read_wrdata(os.path.join(folder, "mismatch_read.txt"), need)
    f = figures(w, reads)
    print(f"errors = {f['errors']}")
    print(f"sae_pulse_errors = {f['sae_pulse_errors']}")
    for c in range(BITS):
        print(f"latch_split_c{c}_mv = {f[f'latch_split_c{c}_mv']:.2f}")
    print(f"latch_split_min_mv = {f['latch_split_min_mv']:.2f}")
    print(f"dv_sae_min_mv = {f['dv_sae_min_mv']:.2f}")
    print(f"c1_peak_min_v = {f['c1_peak_min_v']:.4f}")


if __name__ == "__main__":
    table = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/mismatch_read_accesses.csv"
    main(os.environ.get("SIGNOFF_DIR", "."), table)
