#!/usr/bin/env python3
# ==============================================================================================
# write_post.py  write bench figures
# ==============================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import crossings, read_wrdata  # noqa: E402

# (word line, node that must rise, node that must fall) of each write
WRITES = [("wlb0", "xc0.db", "xc0.d"), ("wlb15", "xc15.d", "xc15.db")]


def figures(w):
    """write_ns: worst over both writes of the time from the selected WLB's first fall through
    50 % to the later of the flipped cell's rising node at 90 % of VDD and its falling node at
    10 %. write_errors: written cells not holding the new value at the end of the run."""
    t = w["time"]
    vdd = max(w["vdd"])
    worst, errors = 0.0, 0
    for wl, up, down in WRITES:
        t_wl = crossings(t, w[wl], vdd / 2, rising=False)
        if not t_wl:
            raise ValueError(f"{wl} never falls: no write happened")
        t_up = crossings(t, w[up], 0.9 * vdd, rising=True, t0=t_wl[0])
        t_down = crossings(t, w[down], 0.1 * vdd, rising=False, t0=t_wl[0])
        if w[up][-1] < 0.9 * vdd or w[down][-1] > 0.1 * vdd:
            errors += 1
        if not t_up or not t_down:
            continue
        worst = max(worst, max(t_up[0], t_down[0]) - t_wl[0])
    return {"write_ns": worst * 1e9, "write_errors": errors}


def main(folder):
    need = ["time", "vdd"] + [n for wr in WRITES for n in wr]
    f = figures(read_wrdata(os.path.join(folder, "write.txt"), need))
    if f["write_errors"]:
        print(f"write_errors = {f['write_errors']}")
        sys.exit("a write did not complete: no write time")
    print(f"write_ns = {f['write_ns']:.4f}")
    print(f"write_errors = {f['write_errors']}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
