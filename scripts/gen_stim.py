#!/usr/bin/env python3
# ==============================================================================================
# gen_stim.py  pin stimulus and access tables of the benches
# ==============================================================================================
import csv
import sys
from pathlib import Path

T = 10.0          # clock period, ns
T0 = 30.0         # first rising edge that may take an access, ns
EDGE = 0.2        # source edge, ns
R_SRC = 100       # source impedance ahead of each pin's kit buffer on vdrv, ohm
HOLD = 0.5        # request pins change this long after the rising edge that takes them, ns
ROOT = Path(__file__).resolve().parent.parent

CHECKER = 0x5555  # checkerboard word; its inverse is 0xAAAA
INV = 0xAAAA
IDLE = None


def W(addr, word, mask=0xFFFF):
    return ("W", addr, word, mask)


def R(addr, word):
    return ("R", addr, word, None)


def macro_cycles():
    """Rows 1-14 hold the complement background, set as the array's initial state (a
    transient cycle a row would double the run); rows 0 and 15 start with the inverse of the word
    first written to them, so every write flips every bit. Rows 0 and 15 get the checkerboard and
    its inverse; the reads are ordered so that every expected word is the complement of the Q
    before it. The first read (row 1, background) sets Q to the complement of the first read of
    row 0."""
    cyc = [W(0, CHECKER), W(15, INV), R(1, INV), R(0, CHECKER), R(15, INV),
           W(0, INV), W(15, CHECKER), R(15, CHECKER), R(0, INV)]
    background = {r: INV for r in range(1, 15)}
    background.update({0: INV, 15: CHECKER})
    return cyc, [], background


def energy_cycles():
    """Two words of opposite data, then six reads that alternate between them: every read moves
    every Q, every bitline pair and every sense amplifier."""
    return [W(0, CHECKER), W(15, INV)] + [R(0, CHECKER), R(15, INV)] * 3, [], {}


def wakeup_cycles():
    """Two words written and row 15 read (Q = 0xAAAA); PD rises in the low phase of an idle cycle
    and stays high for 5 cycles (the bench discharges VDDP and the bitlines meanwhile); PD falls
    2.1 ns after a rising edge, one phase and not the slowest. Reads of row 0 (0x5555, so every
    Q must move) are requested on every edge from then on, then row 15: the first one taken
    after wake-up gives wakeup_ns."""
    cyc = [W(0, CHECKER), W(15, INV), R(15, INV), IDLE]
    t_pd_up = T0 + len(cyc) * T - T / 2 + 1.0          # low phase of the idle cycle
    cyc += [IDLE] * 5
    t_pd_down = T0 + len(cyc) * T + 2.1                 # 2.1 ns after a rising edge
    cyc += [IDLE] + [R(0, CHECKER)] * 3 + [R(15, INV)] * 2
    return cyc, [(t_pd_up, 1), (t_pd_down, 0)], {}


def wakeup_early_cycles():
    """As the wakeup sequence, but PD falls 0.5 ns after a rising edge, so that at ff_hot the
    periphery returns and PDA falls while CLK is still high. Rows 1-14 hold a checkerboard from
    the start; after wake-up rows 0, 15, 1 and 14 are read, each word the complement of the one
    before, so that a row overwritten during the wake-up shows."""
    cyc = [W(0, CHECKER), W(15, INV), R(15, INV), IDLE]
    t_pd_up = T0 + len(cyc) * T - T / 2 + 1.0          # low phase of the idle cycle
    cyc += [IDLE] * 5
    t_pd_down = T0 + len(cyc) * T + 0.5                 # 0.5 ns after a rising edge
    cyc += [IDLE] + [R(0, CHECKER)] * 3 + [R(15, INV), R(1, CHECKER), R(14, INV)]
    background = {r: CHECKER if r % 2 else INV for r in range(1, 15)}
    return cyc, [(t_pd_up, 1), (t_pd_down, 0)], background


def idle_cycles():
    """No access: PD falls and RST_N rises as at every start, and the array holds a checkerboard
    from the start (the bench stops the clock)."""
    return [], [], {r: INV if r % 2 == 0 else CHECKER for r in range(16)}


# PD rise sweep: row 15 is accessed at 60 ns with PD rising pd_rise_phase after that edge
ROW_UNDER_PD = 15
CYCLE_UNDER_PD = 3


def pd_rise_cycles(op):
    """Rows 0 and 15 are written over backgrounds that differ from their words, and row 0 is read
    back. The next access, to row 15, is a read, or a write of the complement, with PD rising at
    pd_rise_phase after its clock edge. PD falls 6 ns after the edge at 80 ns, which lets RDY rise
    on the next falling edge at every corner, and rows 15 and 0 are read again. The other rows
    keep their words of the full-address bench from the start."""
    old = {r: full_word(r) for r in range(16)}
    cyc = [W(0, old[0]), W(ROW_UNDER_PD, old[ROW_UNDER_PD]), R(0, old[0])]
    word = old[ROW_UNDER_PD]
    cyc.append(W(ROW_UNDER_PD, word ^ 0xFFFF) if op == "W" else R(ROW_UNDER_PD, word))
    t_edge = T0 + CYCLE_UNDER_PD * T
    cyc += [IDLE, IDLE]
    t_pd_down = T0 + (len(cyc) - 1) * T + 6.0
    cyc += [R(ROW_UNDER_PD, word)] * 2 + [R(0, old[0])]
    assert old[0] not in (word, word ^ 0xFFFF)
    background = dict(old)
    background.update({0: old[0] ^ 0xFFFF, ROW_UNDER_PD: word ^ 0xFF00})
    return cyc, [(f"{t_edge:.3f}n+pd_rise_phase", 1), (t_pd_down, 0)], background


def pd_rise_read_cycles():
    return pd_rise_cycles("R")


def pd_rise_write_cycles():
    return pd_rise_cycles("W")


def pd_fall_cycles():
    """As the wakeup_early sequence, with PD held high over 66-90 ns and falling pd_fall_phase
    after the clock edge at 90 ns. Row 0 is requested on the next three edges, so that the first
    read taken after any phase is among them, then rows 15, 1 and 14."""
    cyc = [W(0, CHECKER), W(15, INV), R(15, INV), IDLE]
    t_pd_up = T0 + len(cyc) * T - T / 2 + 1.0
    cyc += [IDLE] * 3
    t_edge = T0 + (len(cyc) - 1) * T
    cyc += [R(0, CHECKER)] * 3 + [R(15, INV), R(1, CHECKER), R(14, INV)]
    background = {r: CHECKER if r % 2 else INV for r in range(1, 15)}
    return cyc, [(t_pd_up, 1), (f"{t_edge:.3f}n+pd_fall_phase", 0)], background


def full_word(addr):
    """Bit b is the parity of addr & (b + 1); bit 15 repeats bit 14 inverted. Any two of the
    sixteen words differ in at least 8 bits, and every D, BM and Q bit has its own pattern."""
    word = sum((bin(addr & (b + 1)).count("1") & 1) << b for b in range(15))
    return word | (1 - (bin(addr).count("1") & 1)) << 15


def full_cycles():
    """Every address written its own word over the complement background, five of them then
    overwritten with opposite data under masks that give every column its own mask pattern, with
    at least one 0 and one 1 (decoder and mask wiring). All sixteen are read in an order
    in which every read moves at least 8 Q bits."""
    words = {a: full_word(a) for a in range(16)}
    cyc = [W(a, words[a]) for a in range(16)]
    for addr, mask in zip((3, 6, 9, 12, 15), (0xAAAA, 0xCCCC, 0xF0F0, 0xFF00, 0x5555)):
        cyc.append(W(addr, words[addr] ^ 0xFFFF, mask))
        words[addr] ^= mask
    order = [0, 1, 2, 3, 5, 4, 7, 8, 10, 6, 9, 12, 15, 11, 13, 14]
    assert all(bin(words[a] ^ words[b]).count("1") >= 8 for a, b in zip(order, order[1:]))
    cyc += [R(a, words[a]) for a in order]
    return cyc, [], {a: full_word(a) ^ 0xFFFF for a in range(16)}


def powerup_cycles(first_access):
    """Idle through the power-up benches' rail ramps and their release of PD and RST_N, 28 ns and
    25 ns before first_access (ns); then rows 0 and 15 get the checkerboard and its inverse, read
    in an order where every expected word is the complement of the Q before it. No initial state
    is given: the array powers up as it will."""
    cyc = [IDLE] * round((first_access - T0) / T)
    cyc += [W(0, CHECKER), W(15, INV), R(0, CHECKER), R(15, INV),
            W(0, INV), W(15, CHECKER), R(15, CHECKER), R(0, INV)]
    return cyc, [], {}


def powerup_together_cycles():
    """Both rails ramp over 10-1010 ns."""
    return powerup_cycles(1050)


def powerup_staggered_cycles():
    """One rail ramps over 10-1010 ns, the other over 1050-2050 ns."""
    return powerup_cycles(2090)


SEQUENCES = {"macro": macro_cycles, "energy": energy_cycles, "wakeup": wakeup_cycles,
             "full": full_cycles, "powerup_together": powerup_together_cycles,
             "powerup_staggered": powerup_staggered_cycles,
             "wakeup_early": wakeup_early_cycles, "idle": idle_cycles,
             "pd_rise_read": pd_rise_read_cycles, "pd_rise_write": pd_rise_write_cycles,
             "pd_fall": pd_fall_cycles}


def pwl(steps, start=0):
    """PWL text from (time, level 0/1) steps: each step is a ramp of EDGE ns. A time is in ns, or
    an expression with its unit (a parameter's edge, written in braces)."""
    out, last = [f"0 {{{start}*vdd}}"], start
    for t, lvl in steps:
        if lvl != last:
            if isinstance(t, str):
                out.append(f"{{{t}}} {{{last}*vdd}}")
                out.append(f"{{{t}+{EDGE}n}} {{{lvl}*vdd}}")
            else:
                out.append(f"{t:.3f}n {{{last}*vdd}}")
                out.append(f"{t + EDGE:.3f}n {{{lvl}*vdd}}")
            last = lvl
    return " ".join(out)


def pin_waves(cycles):
    """Per pin, a list of (time, level) steps; and the table of accesses (for a read, word is
    the expected word; for a write, the word written under mask). Idle cycles have CE low."""
    waves = {p: [] for p in ["CE", "WE"] + [f"A{i}" for i in range(4)] +
             [f"D{i}" for i in range(16)] + [f"BM{i}" for i in range(16)]}
    table = []
    for k, c in enumerate(cycles):
        t_set = T0 + (k - 1) * T + HOLD
        if c is IDLE:
            waves["CE"].append((t_set, 0))
            continue
        op, addr, word, mask = c
        bits = {"CE": 1, "WE": int(op == "W")}
        bits.update({f"A{i}": (addr >> i) & 1 for i in range(4)})
        if op == "W":
            bits.update({f"D{i}": (word >> i) & 1 for i in range(16)})
            bits.update({f"BM{i}": (mask >> i) & 1 for i in range(16)})
        table.append({"op": op, "clk_ns": T0 + k * T, "addr": addr, "word": f"{word:04x}",
                      "mask": f"{mask:04x}" if op == "W" else ""})
        for p, v in bits.items():
            waves[p].append((t_set, v))
    waves["CE"].append((T0 + (len(cycles) - 1) * T + HOLD, 0))
    return waves, table, T0 + len(cycles) * T + T / 2


def write(name):
    cycles, pd_steps, background = SEQUENCES[name]()
    waves, table, t_stop = pin_waves(cycles)
    rule = "* " + "=" * 94
    lines = [rule, f"* {name}_stim.spice  {name} bench stimulus", rule,
             f"* Generated by scripts/gen_stim.py {name}: do not edit.",
             f".param t_stop = {t_stop:.1f}n",
             "* clock: period 10 ns, 50 % duty, first rising edge at 10 ns",
             f"vsrc_clk src_clk 0 PULSE(0 {{vdd}} {T - EDGE / 2:.3f}n {EDGE}n {EDGE}n "
             f"{T / 2 - EDGE:.3f}n {T}n)",
             "* power-up: PD high and RST_N low; PD falls at 2 ns, RST_N rises at 5 ns",
             f"vsrc_pd src_pd 0 PWL({pwl([(1.8, 0)] + pd_steps, start=1)})",
             "vsrc_rst_n src_rst_n 0 PWL(0 0 5n 0 5.2n {vdd})"]
    for p, steps in waves.items():
        lines.append(f"vsrc_{p.lower()} src_{p.lower()} 0 PWL({pwl(steps)})")
    for p in ["clk", "pd", "rst_n"] + [p.lower() for p in waves]:
        lines.append(f"rsrc_{p} src_{p} drv_{p} {R_SRC}")
        lines.append(f"xdrv_{p} drv_{p} vss vss vdrv vdrv {p} sky130_fd_sc_hd__buf_2")
    if background:
        lines.append("* initial state of the array: bit b of row r on node D (BL side) of cell r, b")
    for r, word in sorted(background.items()):
        nodes = []
        for b in range(16):
            one = (word >> b) & 1
            nodes.append(f"v(xdut.xcore.xr{r}c{b}_d)={{{one}*vdd}}")
            nodes.append(f"v(xdut.xcore.xr{r}c{b}_db)={{{1 - one}*vdd}}")
        for k in range(0, len(nodes), 4):
            lines.append(".ic " + " ".join(nodes[k:k + 4]))
    (ROOT / "tests/cases" / f"{name}_stim.spice").write_text("\n".join(lines) + "\n")
    fields = ["op", "clk_ns", "addr", "word", "mask"]
    if name.startswith("pd_rise"):
        fields.append("under_pd")
        for row in table:
            row["under_pd"] = int(row["clk_ns"] == T0 + CYCLE_UNDER_PD * T)
        write_words(name, cycles, background)
    with open(ROOT / "tests/cases" / f"{name}_accesses.csv", "w", newline="") as f:
        f.write(f"# accesses of the {name} bench; generated by scripts/gen_stim.py {name}\n")
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader()
        w.writerows(table)


def write_words(name, cycles, background):
    """Every row's word before the access under PD (old) and after it if it completes (new)."""
    old = dict(background)
    for c in cycles[:CYCLE_UNDER_PD]:
        if c is not IDLE and c[0] == "W":
            _, addr, word, mask = c
            old[addr] = old[addr] & ~mask | word & mask
    new = dict(old)
    op, addr, word, mask = cycles[CYCLE_UNDER_PD]
    if op == "W":
        new[addr] = old[addr] & ~mask | word & mask
    with open(ROOT / "tests/cases" / f"{name}_words.csv", "w", newline="") as f:
        f.write(f"# words of the {name} bench around the access under PD; generated by "
                f"scripts/gen_stim.py {name}\n")
        f.write("row,old,new\n")
        for r in range(16):
            f.write(f"{r},{old[r]:04x},{new[r]:04x}\n")


if __name__ == "__main__":
    for n in sys.argv[1:] or SEQUENCES:
        write(n)
