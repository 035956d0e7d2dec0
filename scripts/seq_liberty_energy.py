#!/usr/bin/env python3
# ==============================================================================================
# seq_liberty_energy.py  sequencer read energy from Liberty
# ==============================================================================================
"""Toggles come from an Icarus run of the gate netlist at zero delay, so glitches are left out.
Internal and switching energy are scaled from the Liberty's voltage to the bench's by V^2;
leakage is not scaled."""
import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from seq_gates_spice import port_bits  # noqa: E402

V_BENCH = 1.5        # supply of the energy bench at tt, V
PERIOD = 10.0        # clock period of the benches, ns
FIRST_EDGE = 10.0    # first rising clock edge, ns
HOLD = 0.5           # request pins move this long after the rising edge before their access, ns
RSTB_RISE = 7.0      # reset released before the first clock edge, ns
PRE_FALL = 0.8       # PRE falls this long after a rising edge that launches an access, ns
PRE_RISE = 1.0       # and rises this long after the falling edge, ns
SLEW_IN = 0.1        # transition of the primary inputs, ns
TOP = "rbs_seq"


# --- Liberty ----------------------------------------------------------------------------------

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\[ \t]*\r?\n|"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


def tokens(text):
    pos = 0
    for m in TOKEN.finditer(text):
        if m.start() != pos:
            raise ValueError(f"liberty: unreadable text at offset {pos}")
        pos = m.end()
        tok = m.group()
        if tok.isspace() or tok.startswith("/*") or tok.startswith("\\"):
            continue
        yield tok
    if pos != len(text):
        raise ValueError(f"liberty: unreadable text at offset {pos}")


def parse_group_body(toks, i):
    """Statements up to the closing brace: (list of (name, args, body or None, value), next i)."""
    out = []
    while i < len(toks) and toks[i] != "}":
        name = toks[i]
        if toks[i + 1] == ":":
            value = toks[i + 2].strip('"')
            i += 3
            if i < len(toks) and toks[i] == ";":
                i += 1
            out.append((name, None, None, value))
        elif toks[i + 1] == "(":
            j = toks.index(")", i + 2)
            args = [t.strip('"') for t in toks[i + 2:j] if t != ","]
            i = j + 1
            if i < len(toks) and toks[i] == "{":
                body, i = parse_group_body(toks, i + 1)
                if i >= len(toks) or toks[i] != "}":
                    raise ValueError(f"liberty: group {name} not closed")
                out.append((name, args, body, None))
                i += 1
            else:
                if i < len(toks) and toks[i] == ";":
                    i += 1
                out.append((name, args, None, None))
        else:
            raise ValueError(f"liberty: unexpected {toks[i + 1]!r} after {name!r}")
    return out, i


def parse(text):
    toks = list(tokens(text))
    try:
        body, i = parse_group_body(toks, 0)
    except IndexError:
        raise ValueError("liberty: the text ends inside a statement") from None
    if i != len(toks):
        raise ValueError("liberty: unbalanced braces")
    return body


def numbers(args):
    return [float(x) for a in args for x in a.split(",") if x.strip()]


def table(group_body):
    """index_1, index_2 (or None) and the values, as rows over index_1."""
    items = {name: args for name, args, _, _ in group_body if args is not None}
    if "values" in items and "index_1" not in items and len(numbers(items["values"])) == 1:
        return {"index_1": [0.0], "index_2": None, "values": [numbers(items["values"])]}
    if "values" not in items or "index_1" not in items:
        raise ValueError("liberty: table without index_1 or values")
    index_1 = numbers(items["index_1"])
    index_2 = numbers(items["index_2"]) if "index_2" in items else None
    flat = numbers(items["values"])
    cols = len(index_2) if index_2 else len(index_1)
    rows = len(index_1) if index_2 else 1
    if len(flat) != rows * cols:
        raise ValueError("liberty: table size does not match its indices")
    values = [flat[r * cols:(r + 1) * cols] for r in range(rows)]
    return {"index_1": index_1, "index_2": index_2, "values": values}


def interpolate(x, xs, ys):
    """Linear through the two nearest points, extrapolated past the ends."""
    if len(xs) == 1:
        return ys[0]
    k = 1
    while k < len(xs) - 1 and x > xs[k]:
        k += 1
    x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def lookup(tab, slew, load=None):
    if tab["index_2"] is None:
        return interpolate(slew, tab["index_1"], tab["values"][0])
    if load is None:
        raise ValueError("liberty: a two-index table needs a load")
    per_row = [interpolate(load, tab["index_2"], row) for row in tab["values"]]
    return interpolate(slew, tab["index_1"], per_row)


def read_liberty(text, cells):
    """Units, voltage and the given cells: pins with direction, capacitance, internal power by
    related pin (None on an input) and output transitions by related pin."""
    top = parse(text)
    if len(top) != 1 or top[0][0] != "library":
        raise ValueError("liberty: no library group")
    lib = top[0][2]
    attrs = {name: value for name, args, body, value in lib if value is not None}
    cap_unit = [args for name, args, body, _ in lib if name == "capacitive_load_unit"]
    if (attrs.get("time_unit") != "1ns" or attrs.get("voltage_unit") != "1V"
            or attrs.get("leakage_power_unit") != "1nW" or not cap_unit
            or [a.lower() for a in cap_unit[0]][1:] != ["pf"] or float(cap_unit[0][0]) != 1):
        raise ValueError("liberty: units other than 1ns, 1V, 1nW, 1pf")
    volts = [float(v) for name, args, body, _ in lib if name == "operating_conditions"
             for n, _, _, v in body if n == "voltage"]
    if len(volts) != 1:
        raise ValueError("liberty: no single operating voltage")
    found = {}
    for name, args, body, _ in lib:
        if name == "cell" and args and args[0] in cells:
            found[args[0]] = read_cell(args[0], body)
    missing = set(cells) - set(found)
    if missing:
        raise ValueError(f"liberty: no cell {', '.join(sorted(missing))}")
    return {"volts": volts[0], "cells": found}


def read_cell(cell, body):
    leak = [float(v) for n, _, _, v in body if n == "cell_leakage_power"]
    if len(leak) != 1:
        raise ValueError(f"liberty: {cell} has no cell_leakage_power")
    pins = {}
    for name, args, pin_body, _ in body:
        if name != "pin":
            continue
        attrs = {n: v for n, _, _, v in pin_body if v is not None}
        pin = {"direction": attrs.get("direction"), "power": {}, "transition": {}}
        if pin["direction"] == "input":
            if "capacitance" not in attrs:
                raise ValueError(f"liberty: {cell}/{args[0]} has no capacitance")
            pin["capacitance"] = float(attrs["capacitance"])
        for group, _, group_body, _ in pin_body:
            if group == "internal_power":
                g = {n: v for n, _, _, v in group_body if v is not None}
                if "when" in g:
                    raise ValueError(f"liberty: {cell}/{args[0]}: conditional power not handled")
                edges = {n.split("_")[0]: table(b) for n, _, b, _ in group_body
                         if n in ("rise_power", "fall_power")}
                pin["power"][g.get("related_pin")] = edges
            elif group == "timing":
                g = {n: v for n, _, _, v in group_body if v is not None}
                for n, _, b, _ in group_body:
                    if n in ("rise_transition", "fall_transition"):
                        pin["transition"].setdefault(g.get("related_pin"), {}).setdefault(
                            n.split("_")[0], []).append(table(b))
        pins[args[0]] = pin
    return {"leakage_nw": leak[0], "pins": pins}


def read_cells_text(path, cells):
    """The library's header and the groups of the given cells only: the full file is 12 MB."""
    text = Path(path).read_text()
    start = re.search(r'^\s*cell\s*\(', text, re.M)
    if not start:
        raise ValueError(f"{path}: no cell")
    head = text[:start.start()]
    parts = [head]
    for cell in cells:
        m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.M)
        if not m:
            raise ValueError(f"{path}: no cell {cell}")
        depth, k = 0, m.end() - 1
        while True:
            if k >= len(text):
                raise ValueError(f"{path}: cell {cell} not closed")
            if text[k] == "{":
                depth += 1
            elif text[k] == "}":
                depth -= 1
                if depth == 0:
                    break
            k += 1
        parts.append(text[m.start():k + 1])
    return "\n".join(parts) + "\n}\n"


# --- netlist ----------------------------------------------------------------------------------

def read_netlist(path):
    """Yosys JSON of TOP: ports (in order, buses as NAME<index>), cells as (type, {pin: net}).
    Net names follow scripts/seq_gates_spice.py: port names, n<bit> inside, constants 0 and 1."""
    with open(path) as f:
        module = json.load(f)["modules"][TOP]
    names = {"0": "1'b0", "1": "1'b1"}
    ports = []
    for name, bit, direction in port_bits(module):
        if bit in names:
            raise ValueError(f"{path}: port bit {name} is a constant or another port")
        ports.append((name, direction))
        names[bit] = name
    cells = {}
    for k, (_, cell) in enumerate(sorted(module["cells"].items())):
        pins = {p: names.get(b[0], f"n{b[0]}") for p, b in cell["connections"].items()}
        cells[f"x{k}"] = (cell["type"], pins)
    if not cells:
        raise ValueError(f"{path}: no cells")
    return {"ports": ports, "cells": cells}


def verilog(netlist):
    ports = [p for p, _ in netlist["ports"]]
    inner = sorted({n for _, pins in netlist["cells"].values() for n in pins.values()
                    if n not in ports and not n.startswith("1'b")})
    lines = ["`timescale 1ns/1ps", f"module {TOP}_gates ({', '.join(ports)});"]
    lines += [f"  {d} {p};" for p, d in netlist["ports"]]
    lines += [f"  wire {n};" for n in inner]
    for inst, (ctype, pins) in netlist["cells"].items():
        conns = ", ".join(f".{p}({n})" for p, n in pins.items())
        lines.append(f"  {ctype} {inst} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# --- stimulus ---------------------------------------------------------------------------------

def read_accesses(path):
    """Rows of the access table: op R or W, clk_ns on the clock's rising edges, address, word and
    (for a write) mask in hexadecimal."""
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    rows = []
    for r in csv.DictReader(lines):
        try:
            op, clk = r["op"], float(r["clk_ns"])
            addr, word = int(r["addr"]), int(r["word"], 16)
            mask = int(r["mask"], 16) if op == "W" else None
        except (KeyError, TypeError, ValueError) as e:
            raise ValueError(f"{path}: unreadable row {r}") from e
        k = (clk - FIRST_EDGE) / PERIOD
        if op not in ("R", "W") or k < 1 or abs(k - round(k)) > 1e-9 or not 0 <= addr < 16:
            raise ValueError(f"{path}: bad row {r}")
        rows.append({"op": op, "clk": clk, "addr": addr, "word": word, "mask": mask})
    if not rows:
        raise ValueError(f"{path}: no accesses")
    if any(b["clk"] <= a["clk"] for a, b in zip(rows, rows[1:])):
        raise ValueError(f"{path}: accesses out of order")
    return rows


def pin_steps(accesses):
    """(time_ns, pin, level) steps of the request pins, as the benches' stimulus moves them: the
    pins of an access move HOLD after the rising edge before it; a cycle without an access has CE
    low; D and BM move only for a write."""
    steps = []
    edges = {a["clk"]: a for a in accesses}
    t = accesses[0]["clk"]
    while t <= accesses[-1]["clk"] + PERIOD:
        a = edges.get(t)
        t_set = t - PERIOD + HOLD
        if a is None:
            steps.append((t_set, "CE", 0))
        else:
            steps += [(t_set, "CE", 1), (t_set, "WE", int(a["op"] == "W"))]
            steps += [(t_set, f"A{i}", (a["addr"] >> i) & 1) for i in range(4)]
            if a["op"] == "W":
                steps += [(t_set, f"D{i}", (a["word"] >> i) & 1) for i in range(16)]
                steps += [(t_set, f"BM{i}", (a["mask"] >> i) & 1) for i in range(16)]
        t += PERIOD
    return steps


def testbench(netlist, accesses, vcd):
    ports = netlist["ports"]
    inputs = [p for p, d in ports if d == "input"]
    t_stop = accesses[-1]["clk"] + 2 * PERIOD
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {p} = 0;" for p in inputs]
    lines += [f"  wire {p};" for p, d in ports if d == "output"]
    lines.append(f"  {TOP}_gates dut ({', '.join(f'.{p}({p})' for p, _ in ports)});")
    lines += ["  initial begin",
              f"    #{FIRST_EDGE};",
              f"    forever begin CLK = 1; #{PERIOD / 2}; CLK = 0; #{PERIOD / 2}; end",
              "  end",
              f"  always @(posedge CLK) if (RD || WR) #{PRE_FALL} PRE = 0;",
              f"  always @(negedge CLK) if (!PRE) #{PRE_RISE} PRE = 1;",
              "  initial begin",
              f'    $dumpfile("{vcd}");',
              "    $dumpvars(1, dut);",
              "    PRE = 1;",
              f"    #{RSTB_RISE} RSTB = 1;"]
    now = RSTB_RISE
    for t, pin, level in sorted(pin_steps(accesses)):
        if t < now:
            raise ValueError("stimulus: a pin moves before the reset is released")
        if t > now:
            lines.append(f"    #{t - now:.3f};")
            now = t
        lines.append(f"    {pin} = {level};")
    lines += [f"    #{t_stop - now:.3f} $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def simulate(netlist, accesses, work):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for m in models:
        if not m.is_file():
            raise FileNotFoundError(m)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "gates.v").write_text(verilog(netlist))
    (work / "tb.v").write_text(testbench(netlist, accesses, "toggles.vcd"))
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", "tb.vvp",
                    *map(str, models), "gates.v", "tb.v"], cwd=work, check=True,
                   capture_output=True)
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, check=True, capture_output=True)
    return work / "toggles.vcd"


# --- VCD --------------------------------------------------------------------------------------

def read_vcd(text, scope="dut"):
    """Settled value changes of the one-bit variables in the named scope: {name: [(t_ns, v)]},
    the last value of each instant only."""
    units = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
    words = text.split()
    ids, path, scale, i = {}, [], None, 0
    while i < len(words) and words[i] != "$enddefinitions":
        w = words[i]
        if w in ("$comment", "$date", "$version"):
            i = words.index("$end", i)
        elif w == "$timescale":
            j = words.index("$end", i)
            m = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(words[i + 1:j]))
            if not m:
                raise ValueError("vcd: unreadable timescale")
            scale = int(m.group(1)) * units[m.group(2)]
            i = j
        elif w == "$scope":
            path.append(words[i + 2])
            i = words.index("$end", i)
        elif w == "$upscope":
            path.pop()
            i = words.index("$end", i)
        elif w == "$var":
            j = words.index("$end", i)
            size, code, name = words[i + 2], words[i + 3], words[i + 4]
            if path and path[-1] == scope and size == "1":
                ids.setdefault(code, []).append(name)
            i = j
        i += 1
    if scale is None or i >= len(words):
        raise ValueError("vcd: no timescale or no end of definitions")
    changes = {n: [] for names in ids.values() for n in names}
    t = None
    k = i + 2
    while k < len(words):
        w = words[k]
        k += 1
        if w == "$comment":
            k = words.index("$end", k) + 1
            continue
        if w in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        if w[0] in "bBrR":
            k += 1                      # a vector's value and its code
            continue
        if w.startswith("#") and w[1:].isdigit():
            t = int(w[1:]) * scale
        elif w[0] in "01xzXZ" and len(w) > 1:
            if t is None:
                raise ValueError("vcd: a value before the first time")
            for name in ids.get(w[1:], []):
                seq = changes[name]
                if seq and seq[-1][0] == t:
                    seq[-1] = (t, w[0].lower())
                else:
                    seq.append((t, w[0].lower()))
        else:
            raise ValueError(f"vcd: unreadable {w!r}")
    if not any(changes.values()):
        raise ValueError(f"vcd: no one-bit variable in scope {scope}")
    return changes


def toggles(changes):
    """Each net's 0/1 toggles: [(t_ns, 'rise' or 'fall')], settled values only."""
    out = {}
    for name, seq in changes.items():
        tog, last = [], None
        for t, v in seq:
            if v in "01" and last in ("0", "1") and v != last:
                tog.append((t, "rise" if v == "1" else "fall"))
            last = v
        out[name] = tog
    return out


# --- energy -----------------------------------------------------------------------------------

def estimate(netlist, lib, net_toggles, windows, v_bench=V_BENCH, slew_in=SLEW_IN):
    """Energy (pJ) over the windows [(t0, t1)] in ns: internal and switching at the Liberty's
    voltage, both scaled to v_bench, and leakage unscaled."""
    cells = lib["cells"]
    loads, driver, pins_of = {}, {}, {}
    for inst, (ctype, pins) in netlist["cells"].items():
        if ctype not in cells:
            raise ValueError(f"netlist: {ctype} not in the Liberty")
        for pin, net in pins.items():
            if pin not in cells[ctype]["pins"]:
                raise ValueError(f"netlist: {ctype} has no pin {pin}")
            if cells[ctype]["pins"][pin]["direction"] == "input":
                loads.setdefault(net, []).append((inst, pin))
            else:
                driver[net] = (inst, pin)
        pins_of[inst] = pins
    load_cap = {net: sum(cells[netlist["cells"][i][0]]["pins"][p]["capacitance"] for i, p in ld)
                for net, ld in loads.items()}
    for net in set(loads) | set(driver):
        if net not in net_toggles and not net.startswith("1'b"):
            raise ValueError(f"toggles: no record of net {net}")

    def inside(t):
        return any(t0 <= t < t1 for t0, t1 in windows)

    def slew(net, edge):
        if net not in driver:
            return slew_in
        inst, pin = driver[net]
        arcs = cells[netlist["cells"][inst][0]]["pins"][pin]["transition"]
        tabs = [tab for by_edge in arcs.values() for tab in by_edge.get(edge, [])]
        if not tabs:
            raise ValueError(f"liberty: no {edge} transition for {inst}/{pin}")
        return sum(lookup(tab, slew_in, load_cap.get(net, 0.0)) for tab in tabs) / len(tabs)

    moved_at = {net: {t for t, _ in tog} for net, tog in net_toggles.items()}
    internal = switching = 0.0
    counted = {}
    for net, tog in net_toggles.items():
        for t, edge in tog:
            if not inside(t):
                continue
            counted[net] = counted.get(net, 0) + 1
            for inst, pin in loads.get(net, []):
                power = cells[netlist["cells"][inst][0]]["pins"][pin]["power"]
                if None in power:
                    if edge not in power[None]:
                        raise ValueError(f"liberty: {inst}/{pin} has no {edge} power")
                    internal += lookup(power[None][edge], slew(net, edge))
            if net in driver:
                inst, pin = driver[net]
                ctype = netlist["cells"][inst][0]
                arcs = cells[ctype]["pins"][pin]["power"]
                causes = [p for p, n in pins_of[inst].items()
                          if p in arcs and t in moved_at.get(n, ())]
                if not causes:
                    raise ValueError(f"toggles: {inst}/{pin} moved at {t} ns with no input")
                c = load_cap.get(net, 0.0)
                if any(edge not in arcs[p] for p in causes):
                    raise ValueError(f"liberty: {ctype}/{pin} has no {edge} power")
                internal += sum(lookup(arcs[p][edge], slew(pins_of[inst][p], edge), c)
                                for p in causes) / len(causes)
                switching += 0.5 * c * lib["volts"] ** 2
    window_ns = sum(t1 - t0 for t0, t1 in windows)
    leakage = sum(cells[ct]["leakage_nw"] for ct, _ in netlist["cells"].values()) * window_ns * 1e-6
    scale = (v_bench / lib["volts"]) ** 2
    return {"internal_pj": internal * scale, "switching_pj": switching * scale,
            "leakage_pj": leakage, "unscaled_pj": internal + switching + leakage,
            "total_pj": (internal + switching) * scale + leakage, "scale": scale,
            "toggles": counted}


def read_windows(accesses):
    return [(a["clk"], a["clk"] + PERIOD) for a in accesses if a["op"] == "R"]


# --- record -----------------------------------------------------------------------------------

def commit():
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                             text=True, check=True, cwd=Path(__file__).resolve().parent)
        return out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def record(out_dir, args, netlist, lib, figures, reads, per_read, spread):
    counts = {}
    for ctype, _ in netlist["cells"].values():
        counts[ctype] = counts.get(ctype, 0) + 1
    ratio = per_read / args.reference_pj
    within = abs(ratio - 1) <= 0.30
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Liberty estimate of the sequencer's read energy",
        "",
        f"Generated by `make seq-liberty-energy` (scripts/seq_liberty_energy.py), {now}, tree "
        f"{commit()}. Do not edit: rerun the target.",
        "",
        "## 1. What was run",
        "",
        f"The sequencer's synthesised netlist ({args.netlist}, {len(netlist['cells'])} cells) "
        f"ran in Icarus on the kit's functional cell models at zero delay, through the accesses "
        f"of {args.accesses} ({reads} reads). Each net's toggles over the reads' clock cycles "
        f"were priced from {Path(args.liberty).name}: the internal energy of each cell pin, and "
        f"C V^2 / 2 of each net a cell drives, C from the Liberty capacitances of the pins on it. "
        f"Internal and switching energy were scaled from {lib['volts']:.2f} V to {V_BENCH} V by "
        f"({V_BENCH}/{lib['volts']:.2f})^2 = {figures['scale']:.4f}; leakage was taken at "
        f"{lib['volts']:.2f} V unscaled. Primary inputs moved with a {SLEW_IN} ns transition.",
        "",
        "The cells are these.",
        "",
        "| cell | count |",
        "|---|---:|",
    ]
    lines += [f"| {c} | {n} |" for c, n in sorted(counts.items())]
    lines += ["", "The nets that moved in the reads' cycles are these.", "",
              "| net | toggles |", "|---|---:|"]
    lines += [f"| {n} | {k} |" for n, k in sorted(figures["toggles"].items())]
    lines += [
        "",
        "## 2. Result",
        "",
        "The energy per read is given below in pJ.",
        "",
        "| part | pJ per read |",
        "|---|---:|",
        f"| internal, scaled to {V_BENCH} V | {figures['internal_pj'] / reads:.4f} |",
        f"| switching (C V^2 / 2 a toggle), scaled to {V_BENCH} V | "
        f"{figures['switching_pj'] / reads:.4f} |",
        f"| leakage at {lib['volts']:.2f} V | {figures['leakage_pj'] / reads:.4f} |",
        f"| total | {per_read:.4f} |",
        f"| total unscaled, at {lib['volts']:.2f} V | {figures['unscaled_pj'] / reads:.4f} |",
        "",
        f"With the primary inputs' transition at 0.05 ns and 0.3 ns the total is "
        f"{spread[0]:.4f} and {spread[1]:.4f} pJ.",
        "",
        "## 3. Comparison",
        "",
        f"The energy bench gives seq_energy_pj = {args.reference_pj} pJ ({args.reference_run}, "
        f"the netlist on the kit's cells as extracted from their layouts, at tt, {V_BENCH} V, 27 C). The Liberty "
        f"estimate is {per_read:.4f} pJ, {ratio:.2f} times that figure, so it is "
        + ("within 30 % of it." if within else "not within 30 % of it."),
        "",
    ]
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "README.md").write_text("\n".join(lines))
    return within


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("liberty")
    ap.add_argument("accesses")
    ap.add_argument("--work", default="build/seq/liberty_energy")
    ap.add_argument("--out")
    ap.add_argument("--reference-pj", type=float)
    ap.add_argument("--reference-run")
    args = ap.parse_args(argv)
    if args.out and (args.reference_pj is None or not args.reference_run):
        ap.error("--out needs --reference-pj and --reference-run")

    netlist = read_netlist(args.netlist)
    types = sorted({c for c, _ in netlist["cells"].values()})
    lib = read_liberty(read_cells_text(args.liberty, types), types)
    accesses = read_accesses(args.accesses)
    windows = read_windows(accesses)
    if not windows:
        raise ValueError(f"{args.accesses}: no read")
    vcd = simulate(netlist, accesses, args.work)
    net_toggles = toggles(read_vcd(vcd.read_text()))
    figures = estimate(netlist, lib, net_toggles, windows)
    reads = len(windows)
    per_read = figures["total_pj"] / reads
    spread = [estimate(netlist, lib, net_toggles, windows, slew_in=s)["total_pj"] / reads
              for s in (0.05, 0.3)]
    if not math.isfinite(per_read) or per_read <= 0:
        raise ValueError(f"estimate: {per_read} pJ")

    print(f"seq_liberty_internal_pj = {figures['internal_pj'] / reads:.4f}")
    print(f"seq_liberty_switching_pj = {figures['switching_pj'] / reads:.4f}")
    print(f"seq_liberty_leakage_pj = {figures['leakage_pj'] / reads:.4f}")
    print(f"seq_liberty_energy_pj = {per_read:.4f}")
    if args.out:
        within = record(Path(args.out), args, netlist, lib, figures, reads, per_read, spread)
        print(f"against {args.reference_pj} pJ: {per_read / args.reference_pj:.2f} times, "
              + ("within 30 %" if within else "not within 30 %"))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as e:
        sys.exit(f"seq_liberty_energy: {e}")
