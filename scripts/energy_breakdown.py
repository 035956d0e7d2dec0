#!/usr/bin/env python3
# ==============================================================================================
# energy_breakdown.py  read energy by block family
# ==============================================================================================
import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from energy_post import PERIOD, supply_energy  # noqa: E402
from macro_post import clock_edge, read_accesses  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

OUT = Path("build/energy_breakdown")
CORNER = "tt"
TABLE = "tests/cases/energy_accesses.csv"
RECORD = "breakdown.txt"
TOLERANCE = 0.01

# --- families ---------------------------------------------------------------------------------
# key, label, instance names (whole match); every instance of the top level must fall in one
FAMILIES = [
    ("sa",     "sense amplifiers (VDDP) and Q latches (VDD)", r"xsa\d+"),
    ("csdrv",  "column-select drivers, replica column's too",   r"xcs\d+|xcsr\d+"),
    ("pre",    "precharge",                                   r"xpre\d+"),
    ("wdrv",   "write drivers",                               r"xwd\d+"),
    ("timer",  "timer",                                       r"xtim"),
    ("boost",  "boost driver",                                r"xbst"),
    ("rowdec", "row decoder and word-line drivers",           r"xdec"),
    ("rrow",   "replica row driver",                          r"xrrow"),
    ("rpre",   "replica bitline precharge",                   r"xprer"),
    ("core",   "core (CSUP from VDD2, VDD through headers)",  r"xcore"),
    ("pwr",    "power control (rbs_pwr)",                     r"xpwr"),
    ("seq",    "sequencer (gate netlist on vseq, view's kit buffers)", r"xseq"),
]
RAILS = ("VDDP", "VDD", "VDD2")


def family_of(instance):
    for key, _, pattern in FAMILIES:
        if re.fullmatch(pattern, instance, re.IGNORECASE):
            return key
    raise ValueError(f"instance {instance} belongs to no block family")


def ammeter(key, rail):
    return f"vam_{key}_{rail.lower()}"


# --- probed netlist ---------------------------------------------------------------------------
def logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def wrap(tokens, width=96):
    lines, line = [], tokens[0]
    for tok in tokens[1:]:
        if len(line) + 1 + len(tok) > width:
            lines.append(line)
            line = "+ " + tok
        else:
            line += " " + tok
    return lines + [line]


def probe_netlist(text):
    """Copy of the top level with every block family's rails behind its own 0 V source.
    Returns the text and the list of (family, rail) probed."""
    out, probes, inside = [], [], False
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and tokens[1].lower() == "rbs_macro":
            inside = True
            out.append("* rbs_macro, probed copy made by scripts/energy_breakdown.py")
            out += wrap(tokens)
            continue
        if inside and head == ".ends":
            out.append("* ammeters")
            for key, rail in probes:
                out.append(f"{ammeter(key, rail)} {rail} {rail}_{key.upper()} 0")
            out.append(line)
            inside = False
            continue
        if not inside or not head.startswith("x"):
            if not line.startswith("*"):
                out.append(line)
            continue
        nodes = tokens[1:-1]
        if not any(rail in nodes for rail in RAILS):
            # the wire loads have no rails: their charge is drawn through their drivers' families
            out += wrap(tokens)
            continue
        key = family_of(tokens[0])
        for rail in RAILS:
            if rail in nodes and (key, rail) not in probes:
                probes.append((key, rail))
        nodes = [f"{n}_{key.upper()}" if n in RAILS else n for n in nodes]
        out += wrap([tokens[0]] + nodes + [tokens[-1]])
    if not probes:
        raise ValueError("no subcircuit rbs_macro with rails to probe")
    return "\n".join(out) + "\n", probes


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"expected exactly one {old!r}")
    return text.replace(old, new)


def probed_deck(energy_deck, probes, folder):
    currents = " ".join(f"i(v.xdut.{ammeter(k, r)})" for k, r in probes)
    deck = energy_deck.replace("\n.include $ROOT/bench/macro_dut.spice\n",
                               f"\n.include $ROOT/{folder}/macro_dut.spice\n", 1)
    if f"$ROOT/{folder}/macro_dut.spice" not in deck:
        raise ValueError("the energy deck does not include bench/macro_dut.spice")
    title, rest = deck.split("\n", 1)
    deck = "energy_breakdown: " + title + "\n" + rest
    deck = replace_once(deck, "\n.tran ", f"\n.save v(xdut.vddp) {currents}\n.tran ")
    deck = replace_once(deck, "\n.endc", f"\nwrdata {RECORD} v(clk) v(vdd) v(vdd2) v(vseq) "
                                         f"v(xdut.vddp) i(vvdd) i(vvdd2) i(vvseq) {currents}\n.endc")
    return deck


def write_inputs(folder=OUT):
    root = ROOT / folder
    root.mkdir(parents=True, exist_ok=True)
    macro, probes = probe_netlist((ROOT / "netlist/rbs_macro.spice").read_text())
    (root / "rbs_macro.spice").write_text(macro)
    dut = replace_once((ROOT / "bench/macro_dut.spice").read_text(),
                       "$ROOT/netlist/rbs_macro.spice", f"$ROOT/{folder}/rbs_macro.spice")
    (root / "macro_dut.spice").write_text(dut)
    (root / "energy_breakdown.sp").write_text(
        probed_deck((ROOT / "bench/energy.sp").read_text(), probes, folder))
    (root / "bench.toml").write_text(
        "[[bench]]\nname = \"energy_breakdown\"\n"
        f"deck = \"{folder}/energy_breakdown.sp\"\n"
        "post = \"python3 bench/energy_post.py\"\nminutes = 25\n")
    (root / "cfg.toml").write_text(
        f"include = [\"signoff/rinboostsram.toml\", \"{folder}/bench.toml\"]\n"
        "name = \"rinboostsram\"\n")
    return probes


# --- energy -----------------------------------------------------------------------------------
def rail_voltage(w, rail):
    return {"VDDP": w["xdut.vddp"], "VDD": w["vdd"], "VDD2": w["vdd2"]}[rail]


def breakdown(w, accesses, probes):
    """pJ per read: {family: {rail: energy}}, the periphery's current taken at VDD, and the
    bench's total from the supplies. An ammeter's i() is the current its family draws from the rail, so a family's
    energy is the integral of V(rail) * i; rbs_pwr delivers VDDP, so its VDDP term is negative."""
    t = w["time"]
    half = max(w["vdd"]) / 2
    reads = [a for a in accesses if a["op"] == "R"]
    if not reads:
        raise ValueError("no read in the access table")
    windows = []
    for a in reads:
        t0 = clock_edge(w, half, a["clk"])
        windows.append((t0, t0 + PERIOD))

    def energy(v, i_drawn):
        # supply_energy takes ngspice's source current (negative when delivering)
        minus = [-x for x in i_drawn]
        return sum(supply_energy(t, v, minus, t0, t1) for t0, t1 in windows) / len(reads) * 1e12

    parts = {}
    for key, rail in probes:
        parts.setdefault(key, {})[rail] = energy(rail_voltage(w, rail),
                                                 w[f"i(v.xdut.{ammeter(key, rail)})"])
    parts.setdefault("seq", {})["vseq"] = energy(w["vseq"], [-x for x in w["i(vvseq)"]])
    delivered = [-x for x in w[f"i(v.xdut.{ammeter('pwr', 'VDDP')})"]]
    passed = energy(w["vdd"], delivered)
    total = sum(energy(w[n], [-x for x in w[f"i(v{n})"]]) for n in ("vdd", "vdd2", "vseq"))
    return parts, passed, total


def rows(parts, passed):
    """(label, {rail: pJ}, total pJ) a family. rbs_pwr's VDD draw holds the periphery's whole
    current (passed, at VDD), which the VDDP families count at VDDP: it is split into the switch's
    drop (passed less what reaches VDDP) and the control's own draw."""
    out = []
    for key, label, _ in FAMILIES:
        if key not in parts:
            raise ValueError(f"family {key} has no probe")
        cells = parts[key]
        if key == "pwr":
            if set(cells) != {"VDDP", "VDD", "VDD2"}:
                raise ValueError("rbs_pwr must be probed on VDDP, VDD and VDD2")
            switch = passed + cells["VDDP"]
            control = {"VDD": cells["VDD"] - passed, "VDD2": cells["VDD2"]}
            out.append(("power switch (VDD to VDDP drop)", {"VDD": switch}, switch))
            out.append(("power control (rbs_pwr without the switch)", control,
                        sum(control.values())))
        else:
            out.append((label, cells, sum(cells.values())))
    return out


def check_sum(table, total):
    parts = sum(r[2] for r in table)
    error = (parts - total) / total
    if abs(error) > TOLERANCE:
        raise ValueError(f"families sum to {parts:.4f} pJ against the bench's {total:.4f} pJ "
                         f"({error * 100:+.2f} %)")
    return parts, error


def tree_state():
    """HEAD and the files changed beside it (read only: no optional index locks)."""
    git = ["git", "--no-optional-locks"]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          cwd=ROOT).stdout.strip() or "unknown"
    changed = subprocess.run(git + ["status", "--porcelain", "-uno"], capture_output=True,
                             text=True, cwd=ROOT).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return head, changed


def markdown(table, total, error, command, when, folder):
    cols = ["VDDP", "VDD", "VDD2", "vseq"]
    head, changed = tree_state()
    lines = [f"# Read energy by block family, {when}", "",
             f"Tree: {head}" + (f", with local changes in {', '.join(changed)}" if changed else "")
             + ".", "",
             f"Command: `{command}` (run folder {folder}). Corner {CORNER} (1.5 V, VDD2 1.8 V, "
             "27 C), rbs_core as signoff/rinboostsram.toml gives it (extracted from its layout "
             "where it has one) and the other blocks as schematics, bench/energy.sp with a 0 V source on "
             "each family's rails in a copy of the top level, per read over the reads' whole "
             "clock cycles.", "",
             "Energy in pJ per read. The VDDP column is counted at VDDP. The switch's row is "
             "what the periphery's current loses across the switch, drawn from VDD. A negative "
             "VDD share of the core is CSUP returning from VDD2 to VDD through the headers.", "",
             "| family | " + " | ".join(cols) + " | total |",
             "|---|" + "---:|" * (len(cols) + 1)]
    for label, cells, value in table:
        row = [f"{cells[c]:.3f}" if c in cells else "" for c in cols]
        lines.append(f"| {label} | " + " | ".join(row) + f" | {value:.3f} |")
    parts = sum(r[2] for r in table)
    lines += [f"| sum of families | | | | | {parts:.3f} |",
              f"| bench total (VDD + VDD2 + vseq) | | | | | {total:.3f} |", "",
              f"The families sum to the bench's total within {error * 100:+.3f} %.", ""]
    return "\n".join(lines)


# --- run --------------------------------------------------------------------------------------
def find_record(folder):
    hits = sorted(Path(folder).rglob(RECORD))
    if len(hits) != 1:
        raise FileNotFoundError(f"{len(hits)} copies of {RECORD} under {folder}")
    return hits[0]


def simulate(folder):
    cmd = ["signoff", "sim", str(folder / "cfg.toml"), "energy_breakdown", "--corner", CORNER,
           "--out", str(folder / "sim"), "-j", "1"]
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=40 * 60)
    (ROOT / folder / "sim.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="")
    if run.returncode:
        raise RuntimeError(f"signoff sim failed ({run.returncode}): see {folder}/sim.log")
    return " ".join(cmd)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--from-run", help="read a finished run's folder, simulate nothing")
    parser.add_argument("--no-record", action="store_true", help="write no runs/ file")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    probes = write_inputs()
    if args.from_run:
        folder, command = Path(args.from_run), "(record of an earlier run)"
    else:
        folder, command = OUT / "sim", simulate(OUT)
    need = ["time", "clk", "vdd", "vdd2", "vseq", "xdut.vddp", "i(vvdd)", "i(vvdd2)",
            "i(vvseq)"] + [f"i(v.xdut.{ammeter(k, r)})" for k, r in probes]
    w = read_wrdata(str(find_record(folder)), need)
    parts, passed, total = breakdown(w, read_accesses(TABLE), probes)
    table = rows(parts, passed)
    _, error = check_sum(table, total)
    for label, _, value in table:
        print(f"{label:60s} {value:8.3f} pJ")
    print(f"{'total (VDD + VDD2 + vseq)':60s} {total:8.3f} pJ   families {error * 100:+.3f} %")
    if not args.no_record:
        now = datetime.datetime.now(datetime.timezone.utc)
        record = Path("runs/energy_breakdown") / f"{now:%Y-%m-%d-%H%M}.md"
        record.parent.mkdir(parents=True, exist_ok=True)
        script = " ".join(["python3 scripts/energy_breakdown.py"] + (argv or sys.argv[1:]))
        record.write_text(markdown(table, total, error, f"{script}` running `{command}",
                                   f"{now:%Y-%m-%d %H:%M} UTC", folder))
        print(f"written {record}")


if __name__ == "__main__":
    main()
