#!/usr/bin/env python3
# ==============================================================================================
# bench_times.py  wall time of every bench run of a signoff folder
# ==============================================================================================
# Run: python3 scripts/bench_times.py build/signoff/rinboostsram
"""A run's wall time is from its deck's writing to the last file written in its folder."""
import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(folder):
    deck = folder / "run.sp"
    last = max(p.stat().st_mtime for p in folder.iterdir() if p.is_file())
    return (last - deck.stat().st_mtime) / 60


def table(root):
    runs = defaultdict(list)
    for deck in sorted(Path(root).rglob("run.sp")):
        bench = deck.parent.parent.relative_to(root)
        runs[str(bench)].append(run_minutes(deck.parent))
    if not runs:
        raise SystemExit(f"bench_times: no run folder under {root}")
    lines = [f"{'bench':40s} {'runs':>5s} {'minutes':>9s} {'longest':>9s}"]
    for bench, minutes in sorted(runs.items(), key=lambda kv: -sum(kv[1])):
        lines.append(f"{bench:40s} {len(minutes):5d} {sum(minutes):9.1f} {max(minutes):9.1f}")
    total = sum(sum(m) for m in runs.values())
    lines.append(f"{'all runs':40s} {sum(len(m) for m in runs.values()):5d} {total:9.1f}")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py SIGNOFF_FOLDER")
    print("\n".join(table(sys.argv[1])))
