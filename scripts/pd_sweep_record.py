#!/usr/bin/env python3
# ==============================================================================================
# pd_sweep_record.py  record of a PD phase sweep
# ==============================================================================================
"""Turns the output of `signoff sim` over a PD phase sweep into runs.csv and README.md.

    python3 scripts/pd_sweep_record.py FOLDER LOG... --sweep rise|fall --benches A,B
        --corners C,D --phases P,Q --target "make ..."

Each log starts with lines "date: ...", "commit: ..." and "command: ...", then holds what
`signoff sim` printed; a log named but absent is a run that did not finish. Every bench, corner
and phase asked for gets a line, with the date and commit of its log; one that printed no
figures is a failure with signoff's message, and one found in no log is a failure too. The exit
status is 1 when any run failed. Both files are generated."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) (?P<param>\w+)=(?P<value>\S+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)$")

# limits the runs are held to: (file, row)
LIMITS = {"c1": ("signoff/rinboostsram.toml", "dr7_c1_in_power_down"),
          "vddp": ("signoff/rinboostsram.toml", "dr10_vddp_at_wake"),
          "wakeup": ("signoff/rinboostsram.limits.toml", "wakeup")}

RISE = ["pd_phase_ns", "access_taken", "rdy_at_access", "interrupted_flipped_bits", "word_errors",
        "read_errors", "access_errors", "stray_word_lines", "c1_pd_max_v", "c1_pd_row",
        "vddp_at_pd_fall_v", "run_minutes", "ngspice_gb"]
FALL = ["pd_fall_phase_ns", "wakeup_errors", "wakeup_ns", "trst_ns", "c1_pd_max_v",
        "vddp_at_pd_fall_v", "run_minutes", "ngspice_gb"]


def limit(key, root=ROOT):
    path, name = LIMITS[key]
    with open(root / path, "rb") as f:
        rows = [s for s in tomllib.load(f).get("spec", []) if s["name"] == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path}: no single row {name} with a max")
    return float(rows[0]["max"])


def phase_ns(text):
    m = re.fullmatch(r"(-?[0-9.]+)n", text)
    if not m:
        raise ValueError(f"phase {text!r} is not in ns (e.g. 2.5n)")
    return float(m.group(1))


def number(text):
    """An integer where the text is one (counts), else a float."""
    return int(text) if re.fullmatch(r"-?\d+", text) else float(text)


def header(log):
    """{date, commit, command} from the head of a log."""
    found = {}
    for line in log.splitlines()[:3]:
        key, _, value = line.partition(": ")
        if key in ("date", "commit", "command") and value.strip():
            found[key] = value.strip()
    if len(found) != 3:
        raise ValueError("the log does not start with its date, commit and command")
    return found


def parse(log, runs=None, head=None):
    """{(bench, corner, phase_ns): figures dict, or the message of a run that printed none},
    added to runs; head, if given, is added to a figures dict as its date and commit."""
    runs = {} if runs is None else runs
    for line in log.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        key = (m["bench"], m["corner"], phase_ns(m["value"]))
        pieces = [FIGURE.match(p.strip()) for p in m["rest"].split(",")]
        figures = {p.group(1): number(p.group(2)) for p in pieces} if all(pieces) else None
        earlier = runs[key][0] if isinstance(runs.get(key), tuple) else runs.get(key)
        # a run that printed no figures (killed for memory, say) may be run again in a later log
        if key in runs and not (isinstance(earlier, str) and figures is not None):
            raise ValueError(f"run {key} printed twice")
        runs[key] = figures if figures is not None else m["rest"].strip()
        if head:
            runs[key] = (runs[key], head)
    return runs


def judge_rise(f, limits):
    """Why a PD rise run failed (empty if it passed), and its interrupted word in words."""
    why = [f"{n} not printed" for n in RISE[:11] if n not in f]
    if why:
        return why, ""
    flipped = int(f["interrupted_flipped_bits"])
    word = {0: "old", 16: "new"}.get(flipped, f"mixed ({flipped} of 16 bits flipped)")
    if f["word_errors"]:
        why.append(f"{int(f['word_errors'])} words neither old nor, for the accessed one, "
                   "wholly new")
    if f["read_errors"]:
        why.append(f"{int(f['read_errors'])} reads after wake-up wrong or missing")
    if f["access_errors"]:
        why.append("the access under PD opened its word line and did not complete")
    if f["stray_word_lines"]:
        why.append(f"{int(f['stray_word_lines'])} word-line openings besides the access")
    if f["c1_pd_max_v"] > limits["c1"]:
        why.append(f"C1 {f['c1_pd_max_v']:.3f} V in power-down (row {int(f['c1_pd_row'])})")
    if f["vddp_at_pd_fall_v"] > limits["vddp"]:
        why.append(f"VDDP {f['vddp_at_pd_fall_v']:.3f} V as PD falls")
    return why, word


def judge_fall(f, limits):
    why = [f"{n} not printed" for n in ("pd_fall_phase_ns", "wakeup_errors", "c1_pd_max_v",
                                        "vddp_at_pd_fall_v") if n not in f]
    if why:
        return why, ""
    if f["wakeup_errors"]:
        why.append(f"{int(f['wakeup_errors'])} words read wrong or missing")
    if "wakeup_ns" not in f:
        if not f["wakeup_errors"]:
            why.append("wakeup_ns not printed")
    elif f["wakeup_ns"] > limits["wakeup"]:
        why.append(f"wake-up {f['wakeup_ns']:.2f} ns")
    if f["c1_pd_max_v"] > limits["c1"]:
        why.append(f"C1 {f['c1_pd_max_v']:.3f} V in power-down")
    if f["vddp_at_pd_fall_v"] > limits["vddp"]:
        why.append(f"VDDP {f['vddp_at_pd_fall_v']:.3f} V as PD falls")
    return why, ""


def table(runs, sweep, benches, corners, phases, limits):
    """One row a run asked for, in the order bench, corner, phase."""
    names = RISE if sweep == "rise" else FALL
    judge = judge_rise if sweep == "rise" else judge_fall
    rows = []
    for bench in benches:
        for corner in corners:
            for p in phases:
                row = {"bench": bench, "corner": corner, "phase_ns": p}
                f = runs.get((bench, corner, p), "no result in the output")
                if isinstance(f, tuple):
                    f, head = f
                    row.update(date=head["date"], commit=head["commit"], command=head["command"])
                if isinstance(f, str):
                    why, word = [f], ""
                else:
                    why, word = judge(f, limits)
                    row.update({n: f[n] for n in names if n in f})
                if sweep == "rise":
                    row["interrupted_word"] = word
                row["result"] = "fail" if why else "pass"
                row["reason"] = "; ".join(why)
                rows.append(row)
    extra = set(runs) - {(r["bench"], r["corner"], r["phase_ns"]) for r in rows}
    if extra:
        raise ValueError(f"runs not asked for: {sorted(extra)}")
    return rows


def worst(rows, name):
    """The row with the largest value of name, or None."""
    have = [r for r in rows if name in r]
    return max(have, key=lambda r: r[name]) if have else None


# --- record -----------------------------------------------------------------------------------

TITLE = {"rise": "PD rise sweep (DR-7)", "fall": "PD fall sweep (DR-9)"}
PHASE = {"rise": "phases of PD's rise (ns after the access's CLK↑)",
         "fall": "phases of PD's fall (ns after CLK↑ at 90 ns)"}
ABOUT = {
    "rise": "The whole macro (extracted core, sequencer in d_cosim) writes rows 0 and 15, reads "
            "row 0 and then reads or writes row 15 (the complement of its word) at 60 ns, with "
            "PD rising at a phase of that access's clock edge. VDDP and the bitlines are "
            "discharged inside the power-down, PD falls at 86 ns, rows 15 and 0 are read after "
            "wake-up, and every cell's storage node is read at the end. A run passes when every "
            "word is old and the accessed one wholly old or wholly new, every read after "
            "wake-up returns the word held, an access whose word line opened completes, no "
            "other word line opens, C1 stays at or under {c1:g} V from PDA's rise to its fall "
            "(rows 0 and 15 every column, the other rows columns 0 and 15) and VDDP is at or "
            "under {vddp:g} V as PD falls. An access that was not taken although RDY was high "
            "at its edge is counted in section 2 and does not fail a run.",
    "fall": "The whole macro (extracted core, sequencer in d_cosim) writes rows 0 and 15, reads "
            "row 15 and enters power-down at 66 ns; VDDP and the bitlines are discharged, and "
            "PD falls at a phase of the clock edge at 90 ns. Row 0 is requested on every edge "
            "from 100 ns, then rows 15, 1 and 14. Wake-up is the time from PD's fall to the "
            "last Q edge of the first read taken (the wakeup bench's definition). A run passes "
            "when every read is right, the wake-up is at most {wakeup:g} ns, C1 stays at or "
            "under {c1:g} V while PD is high (columns 0 and 15 of every row) and VDDP is at or "
            "under {vddp:g} V as PD falls."}


def write_record(folder, rows, sweep, meta, limits):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = RISE if sweep == "rise" else FALL
    fields = ["bench", "corner", "phase_ns"] + names + \
        (["interrupted_word"] if sweep == "rise" else []) + \
        ["result", "reason", "date", "commit", "command"]
    with open(folder / "runs.csv", "w", newline="") as f:
        f.write(f"# {TITLE[sweep]}, one line a run; generated by scripts/pd_sweep_record.py\n")
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader()
        w.writerows(rows)

    failed = [r for r in rows if r["result"] == "fail"]
    text = [f"# {TITLE[sweep]}", "",
            "Generated by scripts/pd_sweep_record.py from the logs of the `signoff sim` runs; "
            "runs.csv holds every run with its figures.", "",
            "## 1. Run", "",
            ABOUT[sweep].format(**limits), "",
            f"The sweep is `{meta['target']}`, as below; runs.csv gives each run's date, commit "
            "and `signoff sim` command.", "",
            "| item | value |", "|---|---|",
            f"| `signoff sim` commands | {meta['calls']} |",
            f"| dates | {meta['dates']} |",
            f"| commits | {meta['commits']} |",
            f"| corners | {', '.join(meta['corners'])} |",
            f"| {PHASE[sweep]} | {', '.join(f'{p:g}' for p in meta['phases'])} |",
            f"| runs | {len(rows)}, {len(failed)} failed, {meta['missing']} without a log |",
            "",
            "## 2. Results", "",
            "Each line gathers the runs of one bench at one corner (extracted core).", ""]
    if sweep == "rise":
        text += ["| bench | corner | runs | failed | accesses taken | dropped with RDY high "
                 "| highest C1 in power-down (V) | minutes a run |",
                 "|---|---|---|---|---|---|---|---|"]
    else:
        text += ["| bench | corner | runs | failed | longest wake-up (ns) | at phase (ns) "
                 "| highest C1 while PD is high (V) | minutes a run |",
                 "|---|---|---|---|---|---|---|---|"]
    for bench in meta["benches"]:
        for corner in meta["corners"]:
            group = [r for r in rows if r["bench"] == bench and r["corner"] == corner]
            bad = sum(r["result"] == "fail" for r in group)
            c1 = worst(group, "c1_pd_max_v")
            c1_text = f"{c1['c1_pd_max_v']:.4f}" if c1 else "none"
            minutes = [r["run_minutes"] for r in group if "run_minutes" in r]
            span = f"{min(minutes):.1f} to {max(minutes):.1f}" if minutes else "none"
            if sweep == "rise":
                taken = sum(int(r.get("access_taken", 0)) for r in group)
                dropped = [f"{r['phase_ns']:g}" for r in group
                           if r.get("rdy_at_access") == 1 and r.get("access_taken") == 0]
                dropped_text = f"{len(dropped)} ({', '.join(dropped)} ns)" if dropped else "0"
                text.append(f"| {bench} | {corner} | {len(group)} | {bad} | {taken} | "
                            f"{dropped_text} | {c1_text} | {span} |")
            else:
                slow = worst(group, "wakeup_ns")
                slow_text = (f"{slow['wakeup_ns']:.2f} | {slow['phase_ns']:g}" if slow
                             else "none | none")
                text.append(f"| {bench} | {corner} | {len(group)} | {bad} | {slow_text} | "
                            f"{c1_text} | {span} |")
    text += ["", "## 3. Failures", ""]
    if failed:
        text += ["The runs below failed.", "", "| bench | corner | phase (ns) | reason |",
                 "|---|---|---|---|"]
        text += [f"| {r['bench']} | {r['corner']} | {r['phase_ns']:g} | {r['reason']} |"
                 for r in failed]
    else:
        text.append("No run failed.")
    (folder / "README.md").write_text("\n".join(text) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("folder")
    ap.add_argument("logs", nargs="+")
    ap.add_argument("--sweep", choices=["rise", "fall"], required=True)
    for name in ("benches", "corners", "phases", "target"):
        ap.add_argument(f"--{name}", required=True)
    a = ap.parse_args(argv)
    meta = {"target": a.target, "missing": 0,
            "benches": a.benches.split(","), "corners": a.corners.split(","),
            "phases": [phase_ns(p) for p in a.phases.split(",")]}
    limits = {k: limit(k) for k in LIMITS}
    runs, heads = {}, []
    for log in a.logs:
        path = Path(log)
        if not path.exists():
            meta["missing"] += 1
            continue
        text = path.read_text()
        heads.append(header(text))
        parse(text, runs, heads[-1])
    dates = sorted(h["date"] for h in heads)
    meta["dates"] = f"{dates[0]} to {dates[-1]}" if dates else "none"
    commits = {}
    for h in heads:
        commits[h["commit"]] = commits.get(h["commit"], 0) + 1
    meta["commits"] = ", ".join(f"{c} ({n} runs)" for c, n in commits.items()) or "none"
    meta["calls"] = len({h["command"] for h in heads})
    rows = table(runs, a.sweep, meta["benches"], meta["corners"], meta["phases"], limits)
    write_record(a.folder, rows, a.sweep, meta, limits)
    failed = sum(r["result"] == "fail" for r in rows)
    print(f"{len(rows)} runs, {failed} failed; record in {a.folder}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
