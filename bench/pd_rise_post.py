#!/usr/bin/env python3
# ==============================================================================================
# pd_rise_post.py  words, C1 and word lines around a PD rise
# ==============================================================================================
import csv
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from macro_post import BITS, ROWS, clock_edge  # noqa: E402
from waveforms import crossings, read_wrdata, value_at  # noqa: E402

PERIOD = 10e-9
CELL = re.compile(r"v\(xdut\.xcore\.xr(\d+)c(\d+)_d\)\[last\]\s*=\s*(\S+)$")


# --- inputs -----------------------------------------------------------------------------------

def read_table(path):
    """The access table with its under_pd column: exactly one access is under PD."""
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    rows = []
    for r in csv.DictReader(lines):
        if r["op"] not in ("R", "W") or r.get("under_pd") not in ("0", "1"):
            raise ValueError(f"{path}: bad access line {r}")
        rows.append({"op": r["op"], "clk": float(r["clk_ns"]) * 1e-9, "addr": int(r["addr"]),
                     "word": int(r["word"], 16), "under_pd": r["under_pd"] == "1"})
    if sum(a["under_pd"] for a in rows) != 1:
        raise ValueError(f"{path}: not exactly one access under PD")
    return rows


def read_words(path):
    """{row: (old, new)} for all rows."""
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    words = {int(r["row"]): (int(r["old"], 16), int(r["new"], 16)) for r in csv.DictReader(lines)}
    if sorted(words) != list(range(ROWS)):
        raise ValueError(f"{path}: rows {sorted(words)} instead of 0-{ROWS - 1}")
    return words


def read_cells(path):
    """{(row, bit): voltage of the cell's D node} at the end of the run, every cell."""
    cells = {}
    with open(path) as f:
        for line in f:
            if not line.strip():
                continue
            m = CELL.match(line.strip())
            if not m:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            cells[int(m.group(1)), int(m.group(2))] = float(m.group(3))
    if len(cells) != ROWS * BITS:
        raise ValueError(f"{path}: {len(cells)} cells instead of {ROWS * BITS}")
    return cells


def read_usage(path):
    """ngspice's elapsed time (min) and largest size (GB) from its rusage report."""
    found = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*(Total elapsed time \(seconds\)|Maximum ngspice program size)"
                         r"\s*=\s*([0-9.eE+-]+)", line)
            if m:
                found[m.group(1)] = float(m.group(2))
    if len(found) != 2:
        raise ValueError(f"{path}: elapsed time or program size missing")
    return (found["Total elapsed time (seconds)"] / 60,
            found["Maximum ngspice program size"] / 1024)


# --- figures ----------------------------------------------------------------------------------

def stored(cells, vdd):
    """{row: (word, undecided bits)}: a D node within the middle half of VDD is undecided."""
    out = {}
    for r in range(ROWS):
        word, open_bits = 0, 0
        for b in range(BITS):
            v = cells[r, b]
            if v > 0.75 * vdd:
                word |= 1 << b
            elif v >= 0.25 * vdd:
                open_bits += 1
        out[r] = (word, open_bits)
    return out


def q_word(w, tx, half):
    return sum(int(value_at(w["time"], w[f"q{b}"], tx) > half) << b for b in range(BITS))


def figures(w, accesses, words, cells):
    t = w["time"]
    vdd = max(w["vdd"])
    half = vdd / 2
    for name in ["pd", "rdy", "xdut.pda", "xdut.vddp"] + [f"xdut.wlb{r}" for r in range(ROWS)]:
        if name not in w:
            raise ValueError(f"{name} not recorded")
    c1 = {n: w[n] for n in w if n.endswith("_c1")}
    if not c1:
        raise ValueError("no C1 node recorded")

    # PD, PDA and the access under PD
    pd_up = crossings(t, w["pd"], half, True)
    pd_down = crossings(t, w["pd"], half, False)
    if len(pd_up) != 1 or not pd_down or pd_down[-1] <= pd_up[0]:
        raise ValueError("PD does not rise once and then fall")
    t_up, t_down = pd_up[0], pd_down[-1]
    pda_up = crossings(t, w["xdut.pda"], half, True, t_up)
    pda_down = crossings(t, w["xdut.pda"], half, False, t_down)
    if not pda_up or pda_up[0] >= t_down or not pda_down:
        raise ValueError("PDA does not rise in the power-down and fall after it")
    access = next(a for a in accesses if a["under_pd"])
    row = access["addr"]
    tc = clock_edge(w, half, access["clk"])
    taken = bool(crossings(t, w[f"xdut.wlb{row}"], half, False, tc, tc + PERIOD))

    # reads after wake-up: those taken (RDY high at their edge) up to the end
    after = []
    for a in sorted((a for a in accesses if a["op"] == "R" and a["clk"] > t_down),
                    key=lambda a: a["clk"]):
        edge = clock_edge(w, half, a["clk"])
        if edge + PERIOD > t[-1]:
            raise ValueError(f"the record ends before the read at {a['clk'] * 1e9:.1f} ns is done")
        if value_at(t, w["rdy"], edge) > half:
            after.append((a, edge))
    t_first = after[0][1] if after else t[-1]

    out = {"pd_phase_ns": (t_up - tc) * 1e9, "access_taken": int(taken),
           "rdy_at_access": int(value_at(t, w["rdy"], tc) > half)}

    # words held at the end of the run
    got = stored(cells, vdd)
    old, new = words[row]
    out["interrupted_flipped_bits"] = bin((got[row][0] ^ old) & 0xFFFF).count("1")
    word_errors = 0
    for r in range(ROWS):
        word, open_bits = got[r]
        allowed = words[r] if r == row else (words[r][0],)
        if open_bits or word not in allowed:
            word_errors += 1
    out["word_errors"] = word_errors

    # reads after wake-up; the row under PD reads as it is held, old or new
    expect = {r: words[r][0] for r in range(ROWS)}
    if got[row][0] in (old, new) and not got[row][1]:
        expect[row] = got[row][0]
    read_errors = sum(q_word(w, edge + PERIOD, half) != expect[a["addr"]] for a, edge in after)
    wanted = {a["addr"] for a in accesses if a["op"] == "R" and a["clk"] > t_down}
    read_errors += len(wanted - {a["addr"] for a, _ in after})
    out["read_errors"] = read_errors

    # the access under PD, if its word line opened, must complete
    out["access_errors"] = 0
    if taken and access["op"] == "R":
        out["access_errors"] = int(q_word(w, tc + PERIOD, half) != old)
    elif taken:
        out["access_errors"] = int(got[row][0] != new or got[row][1] > 0)

    # word lines opened from the access's edge to the first read after wake-up
    falls = sum(len(crossings(t, w[f"xdut.wlb{r}"], half, False, tc, t_first - 1e-12))
                for r in range(ROWS))
    out["stray_word_lines"] = falls - int(taken)

    # C1 in power-down: PDA's rise to its fall
    span = [k for k in range(len(t)) if pda_up[0] <= t[k] <= pda_down[0]]
    if not span:
        raise ValueError("no sample in the power-down")
    peak, where = max((max(y[k] for k in span), n) for n, y in c1.items())
    out["c1_pd_max_v"] = peak
    out["c1_pd_row"] = int(re.search(r"xr(\d+)c", where).group(1))
    out["vddp_at_pd_fall_v"] = value_at(t, w["xdut.vddp"], t_down)
    return out


def main(folder, table, words_file):
    need = ["time", "clk", "vdd", "pd", "rdy", "xdut.pda", "xdut.vddp"] + \
        [f"q{b}" for b in range(BITS)] + [f"xdut.wlb{r}" for r in range(ROWS)]
    w = read_wrdata(os.path.join(folder, "pd_rise.txt"), need)
    f = figures(w, read_table(table), read_words(words_file),
                read_cells(os.path.join(folder, "cells.txt")))
    minutes, size = read_usage(os.path.join(folder, "usage.txt"))
    print(f"pd_phase_ns = {f['pd_phase_ns']:.3f}")
    for name in ("access_taken", "rdy_at_access", "interrupted_flipped_bits", "word_errors",
                 "read_errors", "access_errors", "stray_word_lines"):
        print(f"{name} = {f[name]}")
    print(f"c1_pd_max_v = {f['c1_pd_max_v']:.4f}")
    print(f"c1_pd_row = {f['c1_pd_row']}")
    print(f"vddp_at_pd_fall_v = {f['vddp_at_pd_fall_v']:.4f}")
    print(f"run_minutes = {minutes:.2f}")
    print(f"ngspice_gb = {size:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pd_rise_post.py ACCESSES.csv WORDS.csv")
    main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1], sys.argv[2])
