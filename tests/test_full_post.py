# ==============================================================================================
# test_full_post.py  known answers for the full-address figures
# ==============================================================================================
import pytest

from synthetic import step

import full_post as fp
from waveforms import read_wrdata

VDD = 1.5
DT = 50e-12
NS = 1e-9
T0 = 20 * NS


def word(addr):
    return (addr * 0x1111) ^ (0xFFFF if addr % 2 else 0)


def table():
    """Sixteen writes, one masked overwrite of address 5, sixteen reads."""
    accesses = [{"op": "W", "clk": T0 + k * 10 * NS, "addr": k, "word": word(k), "mask": 0xFFFF}
                for k in range(16)]
    accesses.append({"op": "W", "clk": T0 + 160 * NS, "addr": 5, "word": word(5) ^ 0xFFFF,
                     "mask": 0x0F0F})
    for k in range(16):
        expect = word(k) ^ (0x0F0F if k == 5 else 0)
        accesses.append({"op": "R", "clk": T0 + (170 + 10 * k) * NS, "addr": k, "word": expect})
    return accesses


def synth(accesses, late=None, wrong=None, glitch=None, rdy_low_at=None, wrong_row=None):
    """Q bit edges 2 ns after each read's clock; late[(read, bit)] moves one edge, wrong makes a
    bit end wrong, glitch flips a bit back 8 ns after its clock; wrong_row opens another WLB."""
    t = [k * DT for k in range(int((accesses[-1]["clk"] + 12 * NS) / DT))]
    w = {"time": t, "vdd": [VDD] * len(t)}
    edges = [a["clk"] for a in accesses]
    w["clk"] = [VDD if any(e <= x < e + 5 * NS for e in edges) else 0.0 for x in t]
    w["rdy"] = [0.0 if rdy_low_at is not None and abs(x - rdy_low_at) < 2 * NS else VDD for x in t]
    reads = [a for a in accesses if a["op"] == "R"]
    for b in range(16):
        column = []
        for x in t:
            v = 0.0
            for n, a in enumerate(reads):
                new = VDD * ((a["word"] >> b) & 1)
                if wrong == (n, b):
                    new = VDD - new
                at = a["clk"] + (late.get((n, b), 2 * NS) if late else 2 * NS)
                v = step(x, at, v, new)
                if glitch == (n, b):
                    v = step(x, a["clk"] + 8 * NS, v, VDD - new)
            column.append(v)
        w[f"q{b}"] = column
    for r in range(16):
        w[f"xdut.wlb{r}"] = [VDD] * len(t)
    for n, a in enumerate(accesses):
        row = wrong_row[1] if wrong_row and wrong_row[0] == n else a["addr"]
        y = w[f"xdut.wlb{row}"]
        for k, x in enumerate(t):
            if a["clk"] + 1 * NS <= x <= a["clk"] + 5 * NS:
                y[k] = 0.0
    return w


def test_clean_run():
    accesses = table()
    assert fp.figures(synth(accesses), accesses) == {"errors": 0, "word_line_errors": 0}


def test_wrong_bit_and_late_edge_are_errors():
    accesses = table()
    assert fp.figures(synth(accesses, wrong=(3, 7)), accesses)["errors"] == 1
    # an edge after the end of its cycle is a bit at the wrong level then
    assert fp.figures(synth(accesses, late={(5, 0): 10.5 * NS}), accesses)["errors"] == 1
    # a bit that turns wrong before the end of its cycle
    assert fp.figures(synth(accesses, glitch=(6, 0)), accesses)["errors"] == 1


def test_masked_bits_are_checked_both_ways():
    accesses = table()
    read5 = 16 + 1 + 5
    # bit 0 is under the mask (written), bit 4 is not (kept): either wrong is one error
    assert fp.figures(synth(accesses, wrong=(5, 0)), accesses)["errors"] == 1
    assert fp.figures(synth(accesses, wrong=(5, 4)), accesses)["errors"] == 1
    assert accesses[read5]["word"] == word(5) ^ 0x0F0F


def test_access_while_not_ready_loses_the_word():
    accesses = table()
    assert fp.figures(synth(accesses, rdy_low_at=accesses[20]["clk"]), accesses)["errors"] == 16


def test_word_line_of_another_row():
    accesses = table()
    f = fp.figures(synth(accesses, wrong_row=(2, 9)), accesses)
    assert f["word_line_errors"] == 1


def test_table_must_follow_its_writes():
    accesses = table()
    bad = [dict(a) for a in accesses]
    bad[16 + 1 + 5]["word"] = word(5) ^ 0xF0F0         # mask applied to the wrong bits
    with pytest.raises(ValueError):
        fp.check_table(bad)
    with pytest.raises(ValueError):
        fp.check_table(accesses[:-1])                   # address 15 never read
    early = [accesses[-1]] + accesses[:-1]
    with pytest.raises(ValueError):
        fp.check_table(early)                           # read before the write


def test_garbled_and_missing_input(tmp_path):
    p = tmp_path / "full_accesses.csv"
    p.write_text("op,clk_ns,addr,word,mask\nX,30.0,0,8000,ffff\n")
    with pytest.raises(ValueError):
        fp.read_table(str(p))
    p.write_text("op,clk_ns,addr,word,mask\n")
    with pytest.raises(ValueError):
        fp.read_table(str(p))
    with pytest.raises(OSError):
        fp.read_table(str(tmp_path / "absent.csv"))
    q = tmp_path / "full.txt"
    q.write_text("time v(clk)\n0 0\n1e-9 1.5\n")
    with pytest.raises(ValueError):
        read_wrdata(str(q), need=["clk", "q0"])
    accesses = table()
    w = synth(accesses)
    del w["xdut.wlb3"]
    with pytest.raises(KeyError):
        fp.figures(w, accesses)
