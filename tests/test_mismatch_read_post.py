# ==============================================================================================
# test_mismatch_read_post.py  read-path mismatch figures on synthetic waveforms
# ==============================================================================================
import pytest

from synthetic import step

import mismatch_read_post as mr
from waveforms import read_wrdata

VDD = 1.4
DT = 10e-12
NS = 1e-9
READS = [{"clk": 10 * NS, "row": 0, "word": 0x5555}, {"clk": 20 * NS, "row": 15, "word": 0xAAAA}]
T_SAE = 3.0 * NS          # after each CLK edge


def synth(latch=None, bitline=None, wrong=None, sae_twice=None, late_split=0.0):
    """Two reads. latch[(read, column)] and bitline[(read, column)] are the splits toward the
    stored bit at SAE (default 0.2 and 0.4 V); wrong = (read, column) ends that Q wrong; the latch
    nodes move by late_split toward the bit 0.1 ns after SAE (regeneration)."""
    latch, bitline = latch or {}, bitline or {}
    t = [k * DT for k in range(int(26 * NS / DT))]
    w = {"time": t, "vdd": [VDD] * len(t), "pda": [step(x, 5 * NS, VDD, 0.0) for x in t]}
    w["clk"] = [VDD if any(e <= x < e + 5 * NS for e in (10 * NS, 20 * NS)) else 0.0 for x in t]
    pulses = [(a["clk"] + T_SAE, a["clk"] + 5.5 * NS) for a in READS]
    if sae_twice is not None:
        start = READS[sae_twice]["clk"] + T_SAE
        pulses[sae_twice:sae_twice + 1] = [(start, start + 0.8 * NS),
                                           (start + 1.2 * NS, start + 2.5 * NS)]
    w["sae"] = [max([0.0] + [step(x, on, 0.0, VDD) if x < (on + off) / 2 else
                             step(x, off, VDD, 0.0) for on, off in pulses]) for x in t]
    for c in range(16):
        sn, snb, bl, blb, q = [], [], [], [], []
        for x in t:
            n = 1 if x >= 19.5 * NS else 0
            a = READS[n]
            bit = a["word"] >> c & 1
            ls = latch.get((n, c), 0.2) + (late_split if x > a["clk"] + T_SAE + 0.1 * NS else 0.0)
            bs = bitline.get((n, c), 0.4)
            hi, lo_latch, lo_line = VDD, VDD - ls, VDD - bs
            sn.append(hi if bit else lo_latch)
            snb.append(lo_latch if bit else hi)
            bl.append(hi if bit else lo_line)
            blb.append(lo_line if bit else hi)
            value = 0
            for m, b in enumerate(READS):
                want = b["word"] >> c & 1
                if wrong == (m, c):
                    want = 1 - want
                value = step(x, b["clk"] + 3.5 * NS, value, VDD * want)
            q.append(VDD * (0x5555 >> c & 1 ^ 1) if x < 13.5 * NS else value)
        w[f"xsa{c}.sn"], w[f"xsa{c}.snb"] = sn, snb
        w[f"bl{c}"], w[f"blb{c}"], w[f"q{c}"] = bl, blb, q
        for r in (0, 15):
            w[f"xcore.xr{r}c{c}_c1"] = [step(x, 11.5 * NS, 0.0, 1.2) if x < 15 * NS else
                                        step(x, 21.5 * NS, 0.0, 1.1) for x in t]
    return w


def test_known_splits():
    f = mr.figures(synth(latch={(0, 3): 0.050}, bitline={(1, 7): 0.130}), READS)
    assert f["errors"] == 0 and f["sae_pulse_errors"] == 0
    assert f["latch_split_c3_mv"] == pytest.approx(50.0, abs=0.5)
    assert f["latch_split_c4_mv"] == pytest.approx(200.0, abs=0.5)
    assert f["latch_split_min_mv"] == pytest.approx(50.0, abs=0.5)
    assert f["dv_sae_min_mv"] == pytest.approx(130.0, abs=0.5)
    assert f["c1_peak_min_v"] == pytest.approx(1.1, abs=1e-6)


def test_split_taken_at_sae_not_after():
    f = mr.figures(synth(late_split=0.3), READS)
    assert f["latch_split_min_mv"] == pytest.approx(200.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.030, 0.090), (0.090, 0.030)])
def test_worst_of_both_reads(first, second):
    f = mr.figures(synth(latch={(0, 5): first, (1, 5): second}), READS)
    assert f["latch_split_c5_mv"] == pytest.approx(30.0, abs=0.5)


def test_wrong_way_split_is_negative():
    f = mr.figures(synth(latch={(1, 9): -0.020}), READS)
    assert f["latch_split_c9_mv"] == pytest.approx(-20.0, abs=0.5)
    assert f["latch_split_min_mv"] < 0


def test_wrong_word_counts():
    f = mr.figures(synth(wrong=(1, 0)), READS)
    assert f["errors"] == 1


def test_second_sae_pulse_counts():
    f = mr.figures(synth(sae_twice=0), READS)
    assert f["sae_pulse_errors"] == 1 and f["errors"] == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "mismatch_read.txt"
    path.write_text("time v(clk) v(sae)\n0 0 0\n1e-9 1.4 0\n2e-9 1.4 1.4\n")
    with pytest.raises(ValueError):
        read_wrdata(str(path), ["time", "clk", "sae", "xsa0.sn"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "reads.csv"
    path.write_text("op,clk_ns,addr,word\nW,1.0,0,5555\n")
    with pytest.raises(ValueError):
        mr.read_table(str(path))


def test_no_sae_at_all_fails():
    w = synth()
    w["sae"] = [0.0] * len(w["time"])
    with pytest.raises(ValueError):
        mr.figures(w, READS)


def test_read_in_power_down_fails():
    w = synth()
    w["pda"] = [VDD] * len(w["time"])
    with pytest.raises(ValueError):
        mr.figures(w, READS)
