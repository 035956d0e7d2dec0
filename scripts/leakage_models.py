#!/usr/bin/env python3
# ==============================================================================================
# leakage_models.py  rbs_cell hold leakage on both model sets
# ==============================================================================================
import datetime
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/energy/leakage_models")
DECK = Path("scripts/leakage_models.sp")
CORNER = "ff_hot"
FIGURES = ["cell_hold_na", "cell_hold_change_pct", "well_na", "cs_na", "bitlines_na", "data_v"]
KIT_LIB = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


# --- figures ----------------------------------------------------------------------------------
def parse_figures(log):
    """The deck's 'name = number' lines; every figure must be there exactly once."""
    found = {}
    for line in log.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m and m.group(1) in FIGURES:
            if m.group(1) in found:
                raise ValueError(f"{m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise ValueError(f"figures missing from the log: {missing}")
    return found


def corner(name=CORNER):
    limits = tomllib.loads((ROOT / "signoff/rinboostsram.limits.toml").read_text())
    for c in limits["corner"]:
        if c["name"] == name:
            return c
    raise ValueError(f"no corner {name}")


# --- combined models, through signoff ---------------------------------------------------------
def run_signoff(folder):
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "bench.toml").write_text(
        f"[[bench]]\nname = \"leakage_models\"\ndeck = \"{DECK}\"\n")
    (ROOT / folder / "cfg.toml").write_text(
        f"include = [\"signoff/rinboostsram.toml\", \"{folder}/bench.toml\"]\n"
        "name = \"rinboostsram\"\n")
    cmd = ["signoff", "sim", f"{folder}/cfg.toml", "leakage_models", "--corner", CORNER,
           "--out", f"{folder}/signoff", "-j", "1"]
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if run.returncode:
        raise RuntimeError(f"signoff sim failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    logs = sorted((ROOT / folder / "signoff").rglob("run.log"))
    if len(logs) != 1:
        raise FileNotFoundError(f"{len(logs)} run logs under {folder}/signoff")
    return " ".join(cmd), parse_figures(logs[0].read_text())


# --- kit's ngspice library, plain ngspice -----------------------------------------------------
def plain_deck(deck, c):
    title, body = deck.split("\n", 1)
    head = [f".lib {KIT_LIB} {c['process']}", f".temp {c['temp']}",
            f".param vdd = {c['vdd']}"] + [f".param {k} = {v}" for k, v in c["params"].items()]
    head.append(f".include {ROOT / 'netlist/rbs_cell.spice'}")
    return title + "\n" + "\n".join(head) + "\n" + body


def run_plain(folder):
    work = ROOT / folder / "plain"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "run.sp").write_text(plain_deck((ROOT / DECK).read_text(), corner()))
    cmd = ["ngspice", "-b", "run.sp"]
    run = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=600)
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise RuntimeError(f"ngspice failed ({run.returncode}): see {work}/run.log")
    return f"ngspice -b run.sp (in {folder}/plain)", parse_figures(run.stdout)


# --- record -----------------------------------------------------------------------------------
def markdown(c, results, when):
    lines = [f"# rbs_cell hold leakage on two model sets, {when}", "",
             f"One rbs_cell (schematic, netlist/rbs_cell.spice) holding a 1, WLB, CS, both "
             f"bitlines and the cell supply at VDD, n-well at VDD2; corner {CORNER} "
             f"({c['process']}, {c['temp']} C, VDD {c['vdd']} V, VDD2 {c['params']['vdd2']} V). "
             "Currents are averaged over 360-400 ns of a transient started from the set latch.",
             "", "| model set | command | cell supply (nA) | n-well (nA) | CS (nA) | "
             "bitlines (nA) | change 40-80 to 360-400 ns (%) |", "|---|---|---:|---:|---:|---:|---:|"]
    for name, (cmd, f) in results.items():
        lines.append(f"| {name} | `{cmd}` | {f['cell_hold_na']:.3f} | {f['well_na']:.3f} | "
                     f"{f['cs_na']:.3f} | {f['bitlines_na']:.3f} | "
                     f"{f['cell_hold_change_pct']:.3f} |")
    (a, b) = [r[1]["cell_hold_na"] for r in results.values()]
    lines += ["", f"The kit's ngspice library gives {b / a:.2f} times the cell-supply current of "
              "the combined models that signoff loads.", ""]
    return "\n".join(lines)


def main():
    os.chdir(ROOT)
    c = corner()
    results = {"combined (signoff)": run_signoff(OUT),
               f"kit ngspice library, .lib {c['process']}": run_plain(OUT)}
    for name, (cmd, f) in results.items():
        if f["data_v"] < 0.9 * c["vdd"]:
            raise ValueError(f"{name}: the cell lost its data ({f['data_v']:.3f} V)")
        print(f"{name:40s} cell supply {f['cell_hold_na']:8.3f} nA   n-well {f['well_na']:8.3f} nA"
              f"   CS {f['cs_na']:8.3f} nA   bitlines {f['bitlines_na']:8.3f} nA")
    now = datetime.datetime.now(datetime.timezone.utc)
    record = Path("runs/leakage_models") / f"{now:%Y-%m-%d}.md"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(markdown(c, results, f"{now:%Y-%m-%d %H:%M} UTC"))
    print(f"written {record}")


if __name__ == "__main__":
    sys.exit(main())
