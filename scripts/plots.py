#!/usr/bin/env python3
# ==============================================================================================
# plots.py  datasheet plots from a signoff run
# ==============================================================================================
import argparse
import io
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
from ncurve_post import ncurve_metrics, read_curve  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model"))
import rbs_model  # noqa: E402

# --- read of the macro bench ------------------------------------------------------------------
# row 0 reads 0x5555 after row 1 read 0xaaaa, so Q0 rises (tests/cases/macro_accesses.csv)
READ_AT = 60e-9
WINDOW  = (-0.5e-9, 9.5e-9)
READ_PANELS = [
    [("clk", "CLK")],
    [("xdut.wlb0", "WLB0"), ("xdut.xcore.xr0c0_c1", "C1, row 0 column 0")],
    [("xdut.xcore.csup0", "CSUP0"), ("xdut.cs0", "CS0")],
    [("xdut.bl0", "BL0"), ("xdut.blb0", "BLB0")],
    [("xdut.sae", "SAE"), ("q0", "Q0")],
]
COLORS = 32


def save_small(fig, path):
    """PNG with a small palette: the plots are line art."""
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=COLORS).save(path, optimize=True)


def ncurve(folder, out):
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for mode, label in (("boost", "boosted read, CSUP = VDD2"), ("plain", "unboosted, CSUP = VDD")):
        v, i = read_curve(os.path.join(folder, f"nc_a_{mode}.txt"))
        svnm = ncurve_metrics(v, i)["svnm"]
        ax.plot(v, [x * 1e6 for x in i], lw=1.2, label=f"{label} (SVNM {svnm * 1e3:.0f} mV)")
    ax.axhline(0, color="grey", lw=0.6)
    ax.set_xlabel("swept storage node (V)")
    ax.set_ylabel("injected current (uA)")
    ax.set_title("rbs_cell N-curves, tt, schematic", fontsize=10)
    ax.legend(fontsize=8)
    fig.tight_layout()
    save_small(fig, out)


def read(folder, out):
    names = ["time"] + [name for panel in READ_PANELS for name, _ in panel]
    w = read_wrdata(os.path.join(folder, "macro.txt"), names)
    t0, t1 = READ_AT + WINDOW[0], READ_AT + WINDOW[1]
    k = [n for n, x in enumerate(w["time"]) if t0 <= x <= t1]
    if len(k) < 10:
        raise ValueError(f"{folder}: too few points between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    ns = [(w["time"][n] - READ_AT) * 1e9 for n in k]

    fig, axes = plt.subplots(len(READ_PANELS), 1, sharex=True, figsize=(6, 6.4), dpi=100)
    for ax, panel in zip(axes, READ_PANELS):
        for name, label in panel:
            ax.plot(ns, [w[name][n] for n in k], lw=1, label=label)
        ax.set_ylabel("V")
        ax.legend(fontsize=7, loc="center right")
        ax.grid(lw=0.3)
    axes[-1].set_xlabel("time from the read's CLK edge (ns)")
    axes[0].set_title("read of row 0, column 0 (Q0 0 to 1), tt, extracted core", fontsize=10)
    fig.tight_layout()
    save_small(fig, out)


def printed(path, name):
    """The one 'name = value' line of a command bench's log."""
    with open(path) as f:
        found = [line.split("=", 1)[1] for line in f if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise ValueError(f"{path}: expected one '{name} = ...' line, found {len(found)}")
    return float(found[0])


def error_rate(run, out):
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    dv_mv = [0.5 * k for k in range(1, 301)]
    for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"):
        sigma_mv = printed(os.path.join(run, "model", corner, "command.log"), "sigma_os_mv")
        log10_p = [rbs_model.error_rates(dv, sigma_mv)["bit"] for dv in dv_mv]
        ax.plot(dv_mv, log10_p, lw=1.2, label=f"{corner}, sigma {sigma_mv:.1f} mV")
    ax.axhline(-12, color="grey", lw=0.6, ls="--")
    ax.set_ylim(-16, 0)
    ax.set_xlabel("split on the latch nodes at SAE (mV)")
    ax.set_ylabel("log10 bit-error probability")
    ax.set_title("read bit-error probability, model", fontsize=10)
    ax.legend(fontsize=7)
    ax.grid(lw=0.3)
    fig.tight_layout()
    save_small(fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("run", help="spec folder of a signoff run (ncurve/tt, macro/tt inside)")
    args = parser.parse_args(argv)
    ncurve(os.path.join(args.run, "ncurve", "tt"), os.path.join(ROOT, "doc", "ncurve.png"))
    read(os.path.join(args.run, "macro", "tt"), os.path.join(ROOT, "doc", "read.png"))
    error_rate(args.run, os.path.join(ROOT, "doc", "bit_error.png"))


if __name__ == "__main__":
    main()
