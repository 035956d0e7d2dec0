#!/usr/bin/env python3
# ==============================================================================================
# pd_fall_post.py  wake-up figures at one PD fall phase
# ==============================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from macro_post import BITS, read_accesses  # noqa: E402
from pd_rise_post import read_usage  # noqa: E402
from waveforms import crossings, read_wrdata  # noqa: E402
import wakeup_post  # noqa: E402


def fall_phase(w):
    """PD's fall after the CLK rising edge before it (ns), both at 50 %."""
    t = w["time"]
    half = max(w["vdd"]) / 2
    pd_down = crossings(t, w["pd"], half, False)
    if not pd_down:
        raise ValueError("PD never falls")
    edges = crossings(t, w["clk"], half, True, t[0], pd_down[-1])
    if not edges:
        raise ValueError("no CLK rising edge before PD falls")
    return (pd_down[-1] - edges[-1]) * 1e9


def main(folder, table):
    need = ["time", "clk", "vdd", "rdy", "pd", "xdut.vddp", "xdut.pda", "i(vvdd)"] + \
        [f"q{b}" for b in range(BITS)]
    w = read_wrdata(os.path.join(folder, "pd_fall.txt"), need)
    f = wakeup_post.figures(w, read_accesses(table))
    minutes, size = read_usage(os.path.join(folder, "usage.txt"))
    print(f"pd_fall_phase_ns = {fall_phase(w):.3f}")
    print(f"wakeup_errors = {f['wakeup_errors']}")
    if f["wakeup_ns"] is not None:
        print(f"wakeup_ns = {f['wakeup_ns']:.3f}")
    print(f"trst_ns = {f['trst_ns']:.3f}")
    print(f"c1_pd_max_v = {f['c1_pd_max_v']:.4f}")
    print(f"vddp_at_pd_fall_v = {f['vddp_at_pd_fall_v']:.4f}")
    print(f"run_minutes = {minutes:.2f}")
    print(f"ngspice_gb = {size:.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."),
         sys.argv[1] if len(sys.argv) > 1 else "tests/cases/pd_fall_accesses.csv")
