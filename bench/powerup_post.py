#!/usr/bin/env python3
# ==============================================================================================
# powerup_post.py  figures of the power-up benches
# ==============================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from full_post import access_errors, check_table, read_table  # noqa: E402
from macro_post import BITS, ROWS  # noqa: E402
from waveforms import crossings, read_wrdata  # noqa: E402

AT_RISK = ["vdd", "xdut.vddp"] + [f"xdut.xcore.csup{c}" for c in range(BITS)] + \
          [f"xdut.cs{c}" for c in range(BITS)]


def pd_release(w):
    """The fall of the PD pin once VDD is up: the end of the power-up."""
    t, vdd = w["time"], max(w["vdd"])
    up = crossings(t, w["vdd"], 0.9 * vdd, True)
    if not up:
        raise ValueError("VDD never reaches 90 % of its final level")
    falls = crossings(t, w["pd_pin"], vdd / 2, False, up[0])
    if len(falls) != 1:
        raise ValueError(f"PD falls {len(falls)} times after VDD is up, not once")
    return falls[0]


def clock_start(w):
    """Where CLK leaves 0 V for its first rise through half VDD once VDD is up: the host starts
    clocking. Its input gates on VDD couple current into VDD from the first millivolts."""
    t, vdd = w["time"], max(w["vdd"])
    up = crossings(t, w["vdd"], 0.9 * vdd, True)
    rises = crossings(t, w["clk"], 0.5 * vdd, True, up[0]) if up else []
    if not rises:
        raise ValueError("CLK never rises once VDD is up")
    k = max(k for k, x in enumerate(t) if x <= rises[0])
    while k > 0 and w["clk"][k] > 0.02 * vdd:
        k -= 1
    return t[k]


def figures(w, accesses, period=10e-9):
    """forward_bias_v: largest V(node) - V(VDD2) over the whole run, nodes VDD, VDDP, every CSUP
    and every CS (p+ diffusions in the VDD2 n-wells).
    vdd2_to_vdd_ua: largest current pushed into the VDD supply while PD is held high and the host
    still holds CLK low. While VDD is absent that is all from VDD2; while VDD ramps it is what is
    left once VDD's own charging current is netted out. The clock's first edges switch VDD's own
    input gates, so the window ends where the clock starts.
    vdd2_backfed_ua: largest current pushed into the VDD2 supply while PD is held high.
    errors, word_line_errors: as in the full-address bench, for rows 0 and 15."""
    check_table(accesses, rows=(0, ROWS - 1))
    t = w["time"]
    out = {"forward_bias_v": max(max(w[n][k] for n in AT_RISK) - w["vdd2"][k]
                                 for k in range(len(t)))}
    t_end = min(pd_release(w), clock_start(w))
    window = [k for k, x in enumerate(t) if x <= t_end]
    # ngspice's supply currents are positive into the source's plus terminal
    out["vdd2_to_vdd_ua"] = 1e6 * max(w["i_vdd"][k] for k in window)
    out["vdd2_backfed_ua"] = 1e6 * max(w["i_vdd2"][k] for k in window)
    out.update(access_errors(w, accesses, period))
    return out


def main(folder, table):
    need = ["time", "vdd", "vdd2", "pd_pin", "clk", "rdy", "i_vdd", "i_vdd2"] + AT_RISK
    need += [f"q{b}" for b in range(BITS)] + [f"xdut.wlb{r}" for r in range(ROWS)]
    w = read_wrdata(os.path.join(folder, "powerup.txt"), need)
    f = figures(w, read_table(table))
    print(f"forward_bias_v = {f['forward_bias_v']:.4f}")
    print(f"vdd2_to_vdd_ua = {f['vdd2_to_vdd_ua']:.4g}")
    print(f"vdd2_backfed_ua = {f['vdd2_backfed_ua']:.4g}")
    print(f"errors = {f['errors']}")
    print(f"word_line_errors = {f['word_line_errors']}")


if __name__ == "__main__":
    table = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/powerup_staggered_accesses.csv"
    main(os.environ.get("SIGNOFF_DIR", "."), table)
