#!/usr/bin/env python3
# ==============================================================================================
# full_post.py  figures of the full-address bench
# ==============================================================================================
import bisect
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from macro_post import BITS, ROWS, clock_edge  # noqa: E402
from waveforms import crossings, read_wrdata, value_at  # noqa: E402

FULL = (1 << BITS) - 1


def read_table(path):
    """Accesses in time order: op, clk (s), addr, word and, for a write, mask."""
    with open(path) as f:
        lines = [line for line in f if not line.startswith("#")]
    accesses = []
    for row in csv.DictReader(lines):
        op = row["op"]
        if op not in ("R", "W"):
            raise ValueError(f"{path}: unknown op {op!r}")
        access = {"op": op, "clk": float(row["clk_ns"]) * 1e-9, "addr": int(row["addr"]),
                  "word": int(row["word"], 16)}
        if op == "W":
            access["mask"] = int(row["mask"], 16)
        if not 0 <= access["addr"] < ROWS or not 0 <= access["word"] <= FULL:
            raise ValueError(f"{path}: access out of range: {row}")
        accesses.append(access)
    if not accesses:
        raise ValueError(f"{path}: no accesses")
    return accesses


def check_table(accesses, rows=range(ROWS)):
    """The table's read words must follow from its writes under their masks, and every address
    in rows must be read once all its bits are written."""
    memory, written = [0] * ROWS, [0] * ROWS
    read = set()
    for a in accesses:
        if a["op"] == "W":
            m = a["mask"]
            memory[a["addr"]] = memory[a["addr"]] & ~m | a["word"] & m
            written[a["addr"]] |= m
            continue
        if written[a["addr"]] != FULL:
            raise ValueError(f"read of address {a['addr']} before all its bits are written")
        if memory[a["addr"]] != a["word"]:
            raise ValueError(f"read of address {a['addr']} expects {a['word']:04x}, but the "
                             f"writes leave {memory[a['addr']]:04x}")
        read.add(a["addr"])
    if set(rows) - read:
        raise ValueError(f"addresses never read: {sorted(set(rows) - read)}")


def window(t, y, t0, t1):
    """The samples of y from just before t0 to just after t1."""
    lo = max(bisect.bisect_left(t, t0) - 1, 0)
    hi = bisect.bisect_right(t, t1) + 1
    return t[lo:hi], y[lo:hi]


def figures(w, accesses, period=10e-9):
    check_table(accesses)
    return access_errors(w, accesses, period)


def access_errors(w, accesses, period=10e-9):
    """errors: Q bits at the wrong level at the end of their read cycle, and 16 for an access
    taken while RDY was low; word_line_errors: accesses in which the addressed WLB did not fall
    exactly once or another one fell."""
    t = w["time"]
    half = max(w["vdd"]) / 2
    out = {"errors": 0, "word_line_errors": 0}
    for a in accesses:
        tc = clock_edge(w, half, a["clk"])
        t_end = tc + period
        if value_at(t, w["rdy"], tc) < half:
            out["errors"] += BITS
            continue
        falls = [len(crossings(*window(t, w[f"xdut.wlb{r}"], tc, t_end), half, False, tc, t_end))
                 for r in range(ROWS)]
        if falls[a["addr"]] != 1 or sum(falls) != 1:
            out["word_line_errors"] += 1
        if a["op"] == "R":
            for b in range(BITS):
                want = (a["word"] >> b) & 1
                got = int(value_at(t, w[f"q{b}"], t_end) > half)
                out["errors"] += got != want
    return out


def main(folder, table):
    need = ["time", "clk", "vdd", "rdy"] + [f"q{b}" for b in range(BITS)]
    need += [f"xdut.wlb{r}" for r in range(ROWS)]
    w = read_wrdata(os.path.join(folder, "full.txt"), need)
    f = figures(w, read_table(table))
    print(f"errors = {f['errors']}")
    print(f"word_line_errors = {f['word_line_errors']}")


if __name__ == "__main__":
    table = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/full_accesses.csv"
    main(os.environ.get("SIGNOFF_DIR", "."), table)
