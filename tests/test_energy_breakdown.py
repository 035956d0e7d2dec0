# ==============================================================================================
# test_energy_breakdown.py  read energy by block family, known answers
# ==============================================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import energy_breakdown as eb  # noqa: E402
from waveforms import read_wrdata  # noqa: E402

NS = 1e-9
VDD, VDDP, VDD2 = 1.5, 1.45, 1.8
READS = [{"op": "W", "clk": 10 * NS, "addr": 0, "word": 0x5555},
         {"op": "R", "clk": 20 * NS, "addr": 0, "word": 0x5555},
         {"op": "R", "clk": 30 * NS, "addr": 15, "word": 0xAAAA}]

# drawn current of each probe (A): VDDP blocks 2 mA together, the core returning 0.1 mA to VDD
DRAWN = {("sa", "VDDP"): 1e-3, ("sa", "VDD"): 0.2e-3, ("csdrv", "VDDP"): 0.5e-3,
         ("pre", "VDDP"): 0.25e-3, ("timer", "VDDP"): 0.25e-3, ("boost", "VDD2"): 0.4e-3,
         ("core", "VDD"): -0.1e-3, ("core", "VDD2"): 0.3e-3, ("pwr", "VDD2"): 0.01e-3}


def probes():
    return eb.probe_netlist((ROOT / "netlist/rbs_macro.spice").read_text())[1]


def synth(scale=None):
    """Constant currents over 45 ns, the clock rising every 10 ns from 10 ns."""
    scale = scale or {}
    t = [k * 0.05 * NS for k in range(901)]
    n = len(t)
    w = {"time": t, "vdd": [VDD] * n, "vdd2": [VDD2] * n, "xdut.vddp": [VDDP] * n,
         "vseq": [VDD] * n}
    w["clk"] = [VDD if x >= 10 * NS - 1e-15 and (x % (10 * NS)) < 5 * NS else 0.0 for x in t]
    drawn = {p: DRAWN.get(p, 0.0) for p in probes()}
    periphery = sum(i for (k, r), i in drawn.items() if r == "VDDP" and k != "pwr")
    drawn[("pwr", "VDDP")] = -periphery
    drawn[("pwr", "VDD")] = periphery + 0.02e-3
    supply = {"VDD": 0.0, "VDD2": 0.0}
    for (k, r), i in drawn.items():
        if r != "VDDP":
            supply[r] += i
        w[f"i(v.xdut.{eb.ammeter(k, r)})"] = [i * scale.get((k, r), 1.0)] * n
    w["i(vvdd)"] = [-supply["VDD"]] * n
    w["i(vvdd2)"] = [-supply["VDD2"]] * n
    w["i(vvseq)"] = [-0.05e-3] * n
    return w


# The windows start at the interpolated clock edge and take whole sample intervals only, so a
# 10 ns window on 50 ps samples is up to 1 % short.
REL = 0.01


def table(w):
    parts, passed, total = eb.breakdown(w, READS, probes())
    return {r[0]: r for r in eb.rows(parts, passed)}, total


def test_known_answer():
    rows, total = table(synth())
    pj = 10 * NS * 1e12                        # pJ per mA-volt over one 10 ns read
    sa = rows["sense amplifiers (VDDP) and Q latches (VDD)"]
    assert sa[1]["VDDP"] == pytest.approx(1.0 * VDDP * pj * 1e-3, rel=REL)
    assert sa[2] == pytest.approx((1.0 * VDDP + 0.2 * VDD) * pj * 1e-3, rel=REL)
    core = rows["core (CSUP from VDD2, VDD through headers)"]
    assert core[1]["VDD"] == pytest.approx(-0.1 * VDD * pj * 1e-3, rel=REL)
    switch = rows["power switch (VDD to VDDP drop)"][2]
    assert switch == pytest.approx(2.0 * (VDD - VDDP) * pj * 1e-3, rel=REL)
    control = rows["power control (rbs_pwr without the switch)"][2]
    assert control == pytest.approx((0.02 * VDD + 0.01 * VDD2) * pj * 1e-3, rel=REL)
    seq = rows["sequencer (gate netlist on vseq, view's kit buffers)"]
    assert seq[1]["vseq"] == pytest.approx(0.05 * VDD * pj * 1e-3, rel=REL)
    parts, error = eb.check_sum(list(rows.values()), total)
    assert parts == pytest.approx(total)
    assert abs(error) < 1e-9


def test_only_reads_count():
    # 1 mA more precharge current in the write's cycle (10-20 ns) changes nothing
    w = synth()
    name = f"i(v.xdut.{eb.ammeter('pre', 'VDDP')})"
    w[name] = [i + (1e-3 if 10 * NS <= x < 19.9 * NS else 0.0) for x, i in zip(w["time"], w[name])]
    rows, _ = table(w)
    assert rows["precharge"][2] == pytest.approx(0.25e-3 * VDDP * 10 * NS * 1e12, rel=REL)


def test_factor_of_two_on_a_family_is_caught():
    rows, total = table(synth(scale={("sa", "VDDP"): 2.0}))
    with pytest.raises(ValueError):
        eb.check_sum(list(rows.values()), total)


def test_missing_family_is_caught():
    rows, total = table(synth(scale={("timer", "VDDP"): 0.0}))
    with pytest.raises(ValueError):
        eb.check_sum(list(rows.values()), total)


def test_every_family_probed():
    keys = {k for k, _ in probes()}
    assert keys == {key for key, _, _ in eb.FAMILIES}
    assert ("pwr", "VDDP") in probes() and ("core", "VDD2") in probes()


def test_unknown_instance_fails():
    text = (ROOT / "netlist/rbs_macro.spice").read_text().replace("xtim ", "xtimer2 ")
    with pytest.raises(ValueError):
        eb.probe_netlist(text)


def test_no_top_level_fails():
    with pytest.raises(ValueError):
        eb.probe_netlist("* nothing here\n.end\n")


def test_deck_without_the_dut_fails():
    with pytest.raises(ValueError):
        eb.probed_deck("energy\n.tran 1n 2n\n.control\n.endc\n.end\n", probes(), "build/x")


def test_missing_column_fails(tmp_path):
    w = synth()
    names = [n for n in w if n != "i(vvseq)"]
    rec = tmp_path / "breakdown.txt"
    rec.write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(str(w[n][k]) for n in names) for k in range(len(w["time"]))) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(str(rec), ["time", "i(vvseq)"])


def test_garbled_record_fails(tmp_path):
    rec = tmp_path / "breakdown.txt"
    rec.write_text("time v(vdd)\n0 1.5\n1e-9 nan\n")
    with pytest.raises(ValueError):
        read_wrdata(str(rec), ["time", "vdd"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        eb.find_record(tmp_path)


def test_wire_loads_pass_through_unprobed():
    text, found = eb.probe_netlist((ROOT / "netlist/rbs_macro.spice").read_text())
    wires = [line for line in text.splitlines() if line.startswith("xwires")]
    assert wires and not any("_" in tok for tok in wires[0].split()[1:])
    assert not any(k == "wires" for k, _ in found)


def test_replica_instances_have_their_families():
    keys = {k for k, _ in probes()}
    assert {"rrow", "rpre"} <= keys
    assert eb.family_of("xcsr2") == "csdrv" and eb.family_of("xprer") == "rpre"
