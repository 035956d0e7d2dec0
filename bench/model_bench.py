#!/usr/bin/env python3
# ==============================================================================================
# model_bench.py  model parameters, model, and the extracted column
# ==============================================================================================
import math
import os
import re
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import rbs_model  # noqa: E402

C1_FRACTIONS = ["0", "0.1", "0.2", "0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0"]
OFFSET_SAMPLES = 20
# the sa_offset bench's bisection over +-409.6 mV in twelve halvings (0.2 mV, as its own +-102.4 mV
# in ten), so that a wide offset still gives a figure
OFFSET_WIDENED = (("set lo = -0.1024", "set lo = -0.4096"), ("set hi = 0.1024", "set hi = 0.4096"),
                  ("while $step < 10", "while $step < 12"))
SINK_A = 20e-6
SINK_START_S = 0.4e-9
SINK_EDGE_S = 10e-12
COLUMNS = 16

_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                    r"no such command|unable to open|too (few|many) parameters|undefined parameter",
                    re.I)


# --- runs ------------------------------------------------------------------------------------

def compose(deck, header, netlist, params=()):
    """A bench deck with the corner's header, the cells and extra parameters ahead of its body."""
    with open(os.path.join(ROOT, "bench", deck)) as f:
        title, body = f.read().split("\n", 1)
    body = body.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$ROOT", ROOT)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value!r}" for name, value in params]
    return "\n".join(lines) + "\n" + body


def simulate(name, text, folder):
    """Run one deck in its own folder; its log, or an error naming the run."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as f:
        log_text = f.read()
    bad = [line for line in log_text.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed in {folder}: {bad[:3] or done.returncode}")
    return log_text


def echoed(log_text, name):
    """The number of an echoed 'name = value' line; exactly one must be there."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = ...' line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def read_columns(path, count):
    """Rows of `count` numbers as ngspice's wrdata writes them (single scale)."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != count:
                raise ValueError(f"{path}:{n}: expected {count} columns, got {len(fields)}")
            row = [float(x) for x in fields]
            if not all(math.isfinite(x) for x in row):
                raise ValueError(f"{path}:{n}: not a finite number")
            rows.append(row)
    if len(rows) < 3:
        raise ValueError(f"{path}: too few rows ({len(rows)})")
    return [list(col) for col in zip(*rows)]


def crossing(t, v, level, rising, after=0.0):
    """First time after `after` at which v crosses level in the given direction."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")


# --- extracted capacitance -------------------------------------------------------------------

def extracted_capacitors(netlist, cell="rbs_core"):
    """(node, node, farads) of every capacitor in one subcircuit of a netlist."""
    caps, inside = [], False
    with open(netlist) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                inside = words[1] == cell
            elif key == ".ends":
                inside = False
            elif inside and key.startswith("c"):
                if len(words) < 4:
                    raise ValueError(f"capacitor line not understood: {line.strip()}")
                caps.append((words[1], words[2], spice_number(words[3])))
    if not caps:
        raise ValueError(f"no capacitor of {cell} in {netlist}")
    return caps


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)\w*", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def net_total(caps, net):
    return sum(c for a, b, c in caps if net in (a, b))


def neighbours(caps, bl, blb):
    """Each other net's capacitance to BL and to BLB: {net: [C_BL,x, C_BLB,x]}."""
    table = {}
    for a, b, c in caps:
        for line, side in ((bl, 0), (blb, 1)):
            if line in (a, b) and {a, b} != {bl, blb}:
                other = b if a == line else a
                table.setdefault(other, [0.0, 0.0])[side] += c
    return table


# --- block runs ------------------------------------------------------------------------------

def cell_currents(header, netlist, folder):
    """Read-current tables of the selected cell and the hold leakage of an unselected one."""
    log_text = simulate("model_cell", compose("model_cell.sp", header, netlist), folder)
    if echoed(log_text, "cells_hold_state") != 1:
        raise ValueError("model_cell: a cell lost its state")
    vdd = float(os.environ["SIGNOFF_VDD"])
    v_c1, read_rows, blb_rows, v_bl = [], [], [], None
    for frac in C1_FRACTIONS:
        sweep, i_read, i_blb = read_columns(os.path.join(folder, f"cell_c1_{frac}.txt"), 3)
        if v_bl is not None and sweep != v_bl:
            raise ValueError("model_cell: the C1 sweeps do not share a bitline axis")
        v_bl = sweep
        v_c1.append(float(frac) * vdd)
        read_rows.append(i_read)
        blb_rows.append(i_blb)
    return (rbs_model.CellTable(v_bl, v_c1, read_rows), rbs_model.CellTable(v_bl, v_c1, blb_rows),
            echoed(log_text, "unselected_leak_bl_a"), echoed(log_text, "unselected_leak_blb_a"))


def sink_charge(t):
    """Charge the bitline bench's current sink has taken by time t (10 ps ramp, then flat)."""
    if t <= SINK_START_S:
        return 0.0
    if t <= SINK_START_S + SINK_EDGE_S:
        return SINK_A * (t - SINK_START_S) ** 2 / (2 * SINK_EDGE_S)
    return SINK_A * (t - SINK_START_S - SINK_EDGE_S / 2)


def bitline_curve(t, v_bl):
    """Charge-voltage curve from the sink's start down to 0.1 V, kept strictly monotonic."""
    charge, voltage = [0.0], [interp_at(t, v_bl, SINK_START_S)]
    for tk, vk in zip(t, v_bl):
        q = sink_charge(tk)
        if q > charge[-1] and vk < voltage[-1] and vk > 0.1:
            charge.append(q)
            voltage.append(vk)
    return rbs_model.Bitline(charge, voltage)


def interp_at(t, v, when):
    return rbs_model.interpolate(t, v, when)


def bitline(header, netlist, folder):
    simulate("model_bitline", compose("model_bitline.sp", header, netlist), folder)
    t, v_bl, _ = read_columns(os.path.join(folder, "bitline.txt"), 3)
    return bitline_curve(t, v_bl)


def read_timing(t, clk, preb, sae, vdd):
    """CLK rise, precharge release and SAE rise, each at half VDD."""
    t_clk = crossing(t, clk, vdd / 2, rising=True)
    t_release = crossing(t, preb, vdd / 2, rising=True, after=t_clk)
    t_sae = crossing(t, sae, vdd / 2, rising=True, after=t_release)
    return t_clk, t_release, t_sae


def timing(header, netlist, folder):
    simulate("model_timing", compose("model_timing.sp", header, netlist), folder)
    t, clk, preb, sae, _, c1, csup = read_columns(os.path.join(folder, "timing.txt"), 7)
    vdd = float(os.environ["SIGNOFF_VDD"])
    t_clk, t_release, t_sae = read_timing(t, clk, preb, sae, vdd)
    csup_rise = interp_at(t, csup, t_sae) - interp_at(t, csup, t_release)
    return {"t": t, "c1": c1, "t_clk": t_clk, "t_release": t_release, "t_sae": t_sae,
            "csup_rise": csup_rise}


def pass_tau(header, netlist, folder):
    """Time constant of a pass device into its latch node (s)."""
    log_text = simulate("model_pass", compose("model_pass.sp", header, netlist), folder)
    tau = echoed(log_text, "tau_pass_ps") * 1e-12
    if not tau > 0:
        raise ValueError("model_pass: the latch node did not follow its bitline")
    return tau


def offset_sigma(header, folder):
    """Offset of the sense amplifier on its latch nodes over fixed seeds 1..N, by the sa_offset
    bench's bisection."""
    with open(header) as f:
        nominal = f.read()
    if ".param MC_MM_SWITCH=0" not in nominal or ".option seed=" not in nominal:
        raise ValueError("header: mismatch switch or seed line not found")
    netlist = os.environ["SIGNOFF_NETLIST"]
    offsets = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        run = os.path.join(folder, f"seed{seed}")
        os.makedirs(run, exist_ok=True)
        mismatch = os.path.join(run, "header.spice")
        with open(mismatch, "w") as f:
            f.write(re.sub(r"\.option seed=\d+", f".option seed={seed}",
                           nominal.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")))
        deck = compose("sa_offset.sp", mismatch, netlist)
        for old, new in OFFSET_WIDENED:
            if deck.count(old) != 1:
                raise ValueError(f"sa_offset.sp: '{old}' not found once")
            deck = deck.replace(old, new)
        log_text = simulate(f"sa_offset seed {seed}", deck, run)
        offsets.append(echoed(log_text, "offset_latch_mv") * 1e-3)
    return statistics.stdev(offsets), offsets


def column(header, netlist, folder):
    simulate("model_column", compose("model_column.sp", header, netlist), folder)
    t, clk, preb, sae, bl, blb, _, _ = read_columns(os.path.join(folder, "column.txt"), 8)
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, _, t_sae = read_timing(t, clk, preb, sae, vdd)
    return interp_at(t, blb, t_sae) - interp_at(t, bl, t_sae), t_sae


# --- model against the column ----------------------------------------------------------------

def predict(cell, cell_blb, leak_bl, leak_blb, line, when, caps, vdd, tau):
    """The model's V_BL, V_BLB and differential at SAE, with its leakage and coupling shares, and
    the split that reaches the latch."""
    v_bl, v_blb, v_sn, v_snb = rbs_model.develop(cell, cell_blb, line, when["t"], when["c1"],
                                                 when["t_release"], when["t_sae"], leak_bl,
                                                 leak_blb, tau=tau)
    quiet_bl, quiet_blb = rbs_model.develop(cell, cell_blb, line, when["t"], when["c1"],
                                            when["t_release"], when["t_sae"], 0.0, 0.0)
    dv_leak = (quiet_blb - quiet_bl) - (v_blb - v_bl)
    swing = {"bitline": v_bl - vdd, "csup": when["csup_rise"]}
    aggressors = []
    for net, (c_bl, c_blb) in neighbours(caps, "BL0", "BLB0").items():
        if re.fullmatch(r"BL\d+", net):
            aggressors.append((c_bl, c_blb, swing["bitline"]))
        elif re.fullmatch(r"csup\d+", net):
            aggressors.append((c_bl, c_blb, swing["csup"]))
    c_line = line.capacitance(vdd, min(v_bl, vdd - 0.05))
    dv_cpl = rbs_model.coupling(aggressors, c_line)
    return {"v_bl": v_bl, "dv": (v_blb - v_bl) + dv_cpl, "dv_latch": (v_snb - v_sn) + dv_cpl,
            "dv_leak": dv_leak, "dv_cpl": dv_cpl, "c_line": c_line}


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    caps = extracted_capacitors(netlist)

    cell, cell_blb, leak_bl, leak_blb = cell_currents(header, netlist, os.path.join(folder, "cell"))
    line = bitline(header, netlist, os.path.join(folder, "bitline"))
    when = timing(header, netlist, os.path.join(folder, "timing"))
    tau = pass_tau(header, netlist, os.path.join(folder, "pass"))
    p = predict(cell, cell_blb, leak_bl, leak_blb, line, when, caps, vdd, tau)
    dv_column, t_sae_column = column(header, netlist, os.path.join(folder, "column"))
    sigma, _ = offset_sigma(header, os.path.join(folder, "offset"))
    rates = rbs_model.error_rates(p["dv_latch"], sigma)

    print(f"i_read_ua = {cell(vdd, vdd) * 1e6:.3f}")
    print(f"i_leak_pa = {(leak_bl + leak_blb) * 1e12:.3f}")
    print(f"c_bl_ff = {p['c_line'] * 1e15:.2f}")
    print(f"t_release_ns = {(when['t_release'] - when['t_clk']) * 1e9:.3f}")
    print(f"t_sae_ns = {(when['t_sae'] - when['t_clk']) * 1e9:.3f}")
    print(f"tau_pass_ps = {tau * 1e12:.1f}")
    print(f"dv_leak_uv = {p['dv_leak'] * 1e6:.2f}")
    print(f"dv_coupling_mv = {p['dv_cpl'] * 1e3:.2f}")
    print(f"dv_model_mv = {p['dv'] * 1e3:.1f}")
    print(f"dv_latch_model_mv = {p['dv_latch'] * 1e3:.1f}")
    print(f"dv_column_mv = {dv_column * 1e3:.1f}")
    print(f"dv_error_pct = {abs(p['dv'] - dv_column) / dv_column * 100:.2f}")
    print(f"sigma_os_mv = {sigma * 1e3:.2f}")
    print(f"dv_needed_mv = {rbs_model.dv_needed(sigma) * 1e3:.1f}")
    print(f"log10_ber_bit = {rates['bit']:.1f}")
    print(f"log10_ber_word = {rates['word']:.1f}")
    print(f"log10_ber_macro = {rates['macro']:.1f}")


if __name__ == "__main__":
    main()
