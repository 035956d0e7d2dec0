#!/usr/bin/env python3
# ==============================================================================================
# energy_post.py  read energy figures
# ==============================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from macro_post import clock_edge, read_accesses  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

PERIOD = 10e-9


def supply_energy(t, v, i_src, t0, t1):
    """Energy (J) delivered by a source of voltage v and ngspice current i_src over [t0, t1]
    (trapezoids on the recorded points; the window's ends are taken at the nearest points).
    ngspice's i(V) flows into the source's + terminal, so the delivered current is -i_src."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0}, {t1}] outside the record")
    e = 0.0
    for k in range(len(t) - 1):
        if t[k] >= t0 and t[k + 1] <= t1:
            p0 = -v[k] * i_src[k]
            p1 = -v[k + 1] * i_src[k + 1]
            e += 0.5 * (p0 + p1) * (t[k + 1] - t[k])
    return e


def figures(w, accesses):
    """read_energy_pj: VDD and VDD2 of the macro and the sequencer's transistor netlist, per
    read; seq_energy_pj: the sequencer's netlist alone, per read. Each read's window is its whole
    cycle, clock edge to clock edge."""
    t = w["time"]
    half = max(w["vdd"]) / 2
    reads = [a for a in accesses if a["op"] == "R"]
    if not reads:
        raise ValueError("no read in the access table")
    e_macro = e_seq = 0.0
    for a in reads:
        t0 = clock_edge(w, half, a["clk"])
        t1 = t0 + PERIOD
        e_macro += supply_energy(t, w["vdd"], w["i(vvdd)"], t0, t1)
        e_macro += supply_energy(t, w["vdd2"], w["i(vvdd2)"], t0, t1)
        e_seq += supply_energy(t, w["vseq"], w["i(vvseq)"], t0, t1)
    n = len(reads)
    return {"read_energy_pj": (e_macro + e_seq) / n * 1e12, "seq_energy_pj": e_seq / n * 1e12,
            "reads": n}


def main(folder, table):
    need = ["time", "clk", "vdd", "i(vvdd)", "vdd2", "i(vvdd2)", "vseq", "i(vvseq)"]
    f = figures(read_wrdata(os.path.join(folder, "energy.txt"), need), read_accesses(table))
    print(f"read_energy_pj = {f['read_energy_pj']:.4f}")
    print(f"seq_energy_pj = {f['seq_energy_pj']:.4f}")
    print(f"energy_reads = {f['reads']}")


if __name__ == "__main__":
    table = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/energy_accesses.csv"
    main(os.environ.get("SIGNOFF_DIR", "."), table)
