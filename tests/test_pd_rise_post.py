# ==============================================================================================
# test_pd_rise_post.py  PD rise figures, known answers
# ==============================================================================================
import pytest

from synthetic import step

import pd_rise_post as pr

VDD = 1.5
NS = 1e-9
DT = 50e-12
OLD15, NEW15, OLD0 = 0xB4CB, 0x4B34, 0x8000

# the access under PD at 20 ns (row 15); PD falls at 46 ns; reads of row 15 at 50 and 60 ns,
# of row 0 at 70 ns
ACCESSES = [{"op": "W", "clk": 20 * NS, "addr": 15, "word": NEW15, "under_pd": True}] + [
    {"op": "R", "clk": k * NS, "addr": a, "word": wd, "under_pd": False}
    for k, a, wd in ((50, 15, OLD15), (60, 15, OLD15), (70, 0, OLD0))]
WORDS = {r: (r * 0x0101, r * 0x0101) for r in range(16)}
WORDS[0] = (OLD0, OLD0)
WORDS[15] = (OLD15, NEW15)


def cells(held15=NEW15, held0=OLD0, half_bit=None):
    """Storage nodes at the end: every row its old word, row 15 held15, row 0 held0."""
    words = {r: WORDS[r][0] for r in range(16)}
    words.update({15: held15, 0: held0})
    out = {(r, b): VDD * ((words[r] >> b) & 1) for r in range(16) for b in range(16)}
    if half_bit:
        out[half_bit] = VDD / 2
    return out


def synth(pd_up=24 * NS, taken=True, wl_extra=(), c1_bumps=(), q_after=None, rdy_up=55 * NS,
          vddp_at_fall=0.0, q_access=None, rdy_low=None):
    """PD rises at pd_up and falls at 46 ns; PDA is high from 26 to 49 ns. Row 15's word line
    opens 21-24 ns when taken; wl_extra adds (row, time) openings of 1 ns. c1_bumps adds
    (node, start, level) bumps of 1 ns. Q holds q_access (default the old word of row 15) from
    23 ns; after wake-up each read taken sets Q to q_after[clk] (default the word held)."""
    t = [k * DT for k in range(int(85 * NS / DT))]
    w = {"time": t, "vdd": [VDD] * len(t)}
    w["clk"] = [VDD if (x % (10 * NS)) < 5 * NS and x >= 10 * NS - DT / 2 else 0.0 for x in t]
    w["pd"] = [step(x, pd_up, 0, VDD) if x < 35 * NS else step(x, 46 * NS, VDD, 0) for x in t]
    w["xdut.pda"] = [VDD if 26 * NS <= x < 49 * NS else 0.0 for x in t]
    w["rdy"] = [0.0 if 26 * NS <= x < rdy_up or rdy_low and rdy_low[0] <= x < rdy_low[1]
                else VDD for x in t]
    w["xdut.vddp"] = [vddp_at_fall if 30 * NS < x < 48 * NS else VDD for x in t]
    for r in range(16):
        low = [(21 * NS, 24 * NS)] if taken and r == 15 else []
        low += [(tx, tx + NS) for rr, tx in wl_extra if rr == r]
        for a in ACCESSES[1:]:
            if a["addr"] == r and a["clk"] >= rdy_up:
                low.append((a["clk"] + NS, a["clk"] + 3 * NS))
        w[f"xdut.wlb{r}"] = [0.0 if any(a <= x < b for a, b in low) else VDD for x in t]
    for r, c in ((0, 0), (0, 15), (7, 0), (15, 0), (15, 15)):
        w[f"xdut.xcore.xr{r}c{c}_c1"] = [0.0] * len(t)
    for node, start, level in c1_bumps:
        w[node] = [level if start <= x < start + NS else y for x, y in zip(t, w[node])]
    q_after = q_after or {}
    q0 = OLD15 if q_access is None else q_access
    levels = []
    for x in t:
        word = 0x0F0F if x < 23 * NS else q0
        for a in ACCESSES[1:]:
            if a["clk"] >= rdy_up and x >= a["clk"] + 3 * NS:
                word = q_after.get(a["clk"], NEW15 if a["addr"] == 15 else OLD0)
        levels.append(word)
    for b in range(16):
        w[f"q{b}"] = [VDD * ((word >> b) & 1) for word in levels]
    return w


def test_known_answer_write_completes():
    f = pr.figures(synth(), ACCESSES, WORDS, cells())
    assert f["pd_phase_ns"] == pytest.approx(4.0, abs=0.05)
    assert (f["access_taken"], f["rdy_at_access"]) == (1, 1)
    assert f["interrupted_flipped_bits"] == 16
    assert (f["word_errors"], f["read_errors"], f["access_errors"]) == (0, 0, 0)
    assert f["stray_word_lines"] == 0
    assert f["c1_pd_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert f["vddp_at_pd_fall_v"] == pytest.approx(0.0, abs=1e-9)


def test_cancelled_write_keeps_the_old_word():
    q = {50 * NS: OLD15, 60 * NS: OLD15}
    f = pr.figures(synth(pd_up=18 * NS, taken=False, q_after=q), ACCESSES, WORDS,
                   cells(held15=OLD15))
    assert f["pd_phase_ns"] == pytest.approx(-2.0, abs=0.05)
    assert (f["access_taken"], f["interrupted_flipped_bits"]) == (0, 0)
    assert (f["word_errors"], f["read_errors"], f["access_errors"]) == (0, 0, 0)


def test_ready_low_at_the_access():
    f = pr.figures(synth(rdy_low=(19 * NS, 21 * NS)), ACCESSES, WORDS, cells())
    assert f["rdy_at_access"] == 0


def test_half_written_word_is_an_error():
    mixed = NEW15 ^ 0x000F
    f = pr.figures(synth(q_after={50 * NS: mixed, 60 * NS: mixed}), ACCESSES, WORDS,
                   cells(held15=mixed))
    assert f["interrupted_flipped_bits"] == 12
    assert f["word_errors"] == 1
    assert f["access_errors"] == 1


def test_taken_write_that_left_the_old_word():
    q = {50 * NS: OLD15, 60 * NS: OLD15}
    f = pr.figures(synth(q_after=q), ACCESSES, WORDS, cells(held15=OLD15))
    assert f["word_errors"] == 0
    assert f["access_errors"] == 1


def test_other_row_changed_and_undecided_bit():
    assert pr.figures(synth(), ACCESSES, WORDS, cells(held0=OLD0 ^ 1))["word_errors"] == 1
    assert pr.figures(synth(), ACCESSES, WORDS, cells(half_bit=(3, 4)))["word_errors"] == 1


def test_wrong_read_after_wake_up():
    f = pr.figures(synth(q_after={70 * NS: OLD0 ^ 0x0100}), ACCESSES, WORDS, cells())
    assert f["read_errors"] == 1


def test_row_never_read_after_wake_up():
    # RDY rises only after the last edge of row 15: both its reads are skipped
    f = pr.figures(synth(rdy_up=65 * NS), ACCESSES, WORDS, cells())
    assert f["read_errors"] == 1


def test_stray_word_line_counted():
    f = pr.figures(synth(wl_extra=[(0, 30 * NS)]), ACCESSES, WORDS, cells())
    assert f["stray_word_lines"] == 1
    f = pr.figures(synth(wl_extra=[(15, 26 * NS)]), ACCESSES, WORDS, cells())
    assert f["stray_word_lines"] == 1


def test_highest_c1_in_both_orders():
    a, b = "xdut.xcore.xr7c0_c1", "xdut.xcore.xr15c15_c1"
    f = pr.figures(synth(c1_bumps=[(a, 30 * NS, 0.05), (b, 40 * NS, 0.3)]), ACCESSES, WORDS,
                   cells())
    assert (f["c1_pd_max_v"], f["c1_pd_row"]) == (pytest.approx(0.3), 15)
    f = pr.figures(synth(c1_bumps=[(a, 30 * NS, 0.3), (b, 40 * NS, 0.05)]), ACCESSES, WORDS,
                   cells())
    assert (f["c1_pd_max_v"], f["c1_pd_row"]) == (pytest.approx(0.3), 7)


def test_c1_of_the_open_access_is_not_power_down():
    # row 15's C1 high during its own access (21-22 ns) and after PDA falls (60 ns)
    node = "xdut.xcore.xr15c0_c1"
    f = pr.figures(synth(c1_bumps=[(node, 21 * NS, VDD), (node, 60 * NS, VDD)]), ACCESSES,
                   WORDS, cells())
    assert f["c1_pd_max_v"] == pytest.approx(0.0, abs=1e-9)


def test_interrupted_read_must_deliver():
    reads = [dict(a) for a in ACCESSES]
    reads[0].update(op="R", word=OLD15)
    words = dict(WORDS)
    words[15] = (OLD15, OLD15)
    q = {50 * NS: OLD15, 60 * NS: OLD15}
    f = pr.figures(synth(q_after=q), reads, words, cells(held15=OLD15))
    assert f["access_errors"] == 0
    f = pr.figures(synth(q_after=q, q_access=0x0F0F), reads, words, cells(held15=OLD15))
    assert f["access_errors"] == 1


def test_vddp_at_fall_reported():
    f = pr.figures(synth(vddp_at_fall=0.4), ACCESSES, WORDS, cells())
    assert f["vddp_at_pd_fall_v"] == pytest.approx(0.4, abs=1e-9)


def test_no_c1_recorded_fails():
    w = synth()
    for n in [n for n in w if n.endswith("_c1")]:
        del w[n]
    with pytest.raises(ValueError):
        pr.figures(w, ACCESSES, WORDS, cells())


def test_pd_never_falls_fails():
    w = synth()
    w["pd"] = [step(x, 24 * NS, 0, VDD) for x in w["time"]]
    with pytest.raises(ValueError):
        pr.figures(w, ACCESSES, WORDS, cells())


def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        pr.main(str(tmp_path), "tests/cases/pd_rise_write_accesses.csv",
                "tests/cases/pd_rise_write_words.csv")


def test_cells_file_garbled_or_short(tmp_path):
    path = tmp_path / "cells.txt"
    lines = [f"v(xdut.xcore.xr{r}c{b}_d)[last] = 1.400000e+00" for r in range(16)
             for b in range(16)]
    path.write_text("\n".join(lines) + "\n")
    assert len(pr.read_cells(path)) == 256
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        pr.read_cells(path)
    path.write_text("\n".join(lines[:-1] + ["v(xdut.xcore.xr15c15_d)[last] = oops"]) + "\n")
    with pytest.raises(ValueError):
        pr.read_cells(path)


def test_usage_known_answer_and_missing(tmp_path):
    path = tmp_path / "usage.txt"
    path.write_text("Total elapsed time (seconds) = 150.0 \nTotal DRAM available = 1 MB.\n"
                    "Maximum ngspice program size = 3584.0 MB.\n")
    assert pr.read_usage(path) == (pytest.approx(2.5), pytest.approx(3.5))
    path.write_text("Total elapsed time (seconds) = 150.0 \n")
    with pytest.raises(ValueError):
        pr.read_usage(path)


def test_table_needs_one_access_under_pd(tmp_path):
    path = tmp_path / "a.csv"
    path.write_text("op,clk_ns,addr,word,mask,under_pd\nW,20.0,15,4b34,ffff,0\n")
    with pytest.raises(ValueError):
        pr.read_table(path)
    assert pr.read_table("tests/cases/pd_rise_write_accesses.csv")[3]["under_pd"]


def test_words_file_of_the_generator():
    words = pr.read_words("tests/cases/pd_rise_write_words.csv")
    assert words[15] == (OLD15, NEW15)
    assert words[0] == (OLD0, OLD0)
