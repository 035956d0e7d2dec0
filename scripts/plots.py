#!/usr/bin/env python3
# ==============================================================================================
# plots.py  datasheet plots
# ==============================================================================================
"""Datasheet plots from signoff's run folders (schematic simulations):

    python3 scripts/plots.py NCURVE_DIR MACRO_DIR
        NCURVE_DIR  an ncurve run folder (nc_a_boost.txt, nc_a_plain.txt)
        MACRO_DIR   a macro run folder (macro.txt) of bench/macro.sp
    -> doc/ncurve.png   boosted and unboosted read N-curves of rbs_cell
       doc/read.png     one read of the whole macro: CLK, the word line, SAE, a bitline pair, Q

The PNGs are generated files: the datasheet names the run folders that made them."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
from ncurve_post import read_curve  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

READ_AT = 60e-9     # the macro bench's read of row 0 (0x5555), tests/cases/macro_accesses.csv


def ncurve(folder, out):
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    for name, label in (("boost", "boosted read (cell supply VDD2)"), ("plain", "unboosted (VDD)")):
        v, i = read_curve(os.path.join(folder, f"nc_a_{name}.txt"))
        ax.plot(v, [x * 1e6 for x in i], label=label)
    ax.axhline(0, color="grey", lw=0.6)
    ax.set_xlabel("node holding 0 (V)")
    ax.set_ylabel("injected current (uA)")
    ax.set_title("rbs_cell N-curves, tt, schematic")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def read(folder, out):
    w = read_wrdata(os.path.join(folder, "macro.txt"),
                    ["time", "clk", "xdut.wlb0", "xdut.sae", "xdut.bl0", "xdut.blb0", "q0"])
    t0, t1 = READ_AT - 1e-9, READ_AT + 9e-9
    k = [n for n, x in enumerate(w["time"]) if t0 <= x <= t1]
    ns = [(w["time"][n] - READ_AT) * 1e9 for n in k]
    groups = [[("clk", "CLK")], [("xdut.wlb0", "WLB0"), ("xdut.sae", "SAE")],
              [("xdut.bl0", "BL0"), ("xdut.blb0", "BLB0")], [("q0", "Q0")]]
    fig, axes = plt.subplots(len(groups), 1, sharex=True, figsize=(6, 5), dpi=110)
    for ax, group in zip(axes, groups):
        for name, label in group:
            ax.plot(ns, [w[name][n] for n in k], label=label, lw=1)
        ax.set_ylabel("V")
        ax.legend(fontsize=7, loc="center left")
    axes[-1].set_xlabel("time after the read's CLK rise (ns)")
    axes[0].set_title("read of row 0 (Q0: 0 -> 1), whole macro, tt, schematic")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    ncurve(sys.argv[1], os.path.join(ROOT, "doc/ncurve.png"))
    read(sys.argv[2], os.path.join(ROOT, "doc/read.png"))
