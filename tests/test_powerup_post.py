# ==============================================================================================
# test_powerup_post.py  known answers for the power-up figures
# ==============================================================================================
import pytest

from synthetic import ramp, step

import powerup_post as pp
from waveforms import read_wrdata

VDD, VDD2 = 1.5, 1.8
DT = 0.1e-9
NS = 1e-9
CHECKER, INV = 0x5555, 0xAAAA
ACCESSES = [
    {"op": "W", "clk": 290 * NS, "addr": 0, "word": CHECKER, "mask": 0xFFFF},
    {"op": "W", "clk": 300 * NS, "addr": 15, "word": INV, "mask": 0xFFFF},
    {"op": "R", "clk": 310 * NS, "addr": 0, "word": CHECKER},
    {"op": "R", "clk": 320 * NS, "addr": 15, "word": INV},
]


def bump(t, t0, t1, height):
    """A triangle of the given height from t0 to t1."""
    mid = (t0 + t1) / 2
    return ramp(t, t0, mid, 0, height) if t < mid else ramp(t, mid, t1, height, 0)


def synth(bumps=(), header=((100 * NS, 3e-6), (315 * NS, 500e-6)), pd_falls=(262 * NS,),
          wrong=None, backfed=((200 * NS, 40e-6), (300 * NS, 90e-6))):
    """VDD2 ramps over 10-110 ns, VDD over 150-250 ns, CSUP follows VDD2 0.2 V below it up to
    0.8 V until VDD passes it; bumps are (node, time, height above VDD2) triangles 2 ns wide;
    header and backfed hold (time, peak) pulses of current into VDD and into VDD2. VDD's source
    delivers 20 uA (negative) while it ramps."""
    t = [k * DT for k in range(int(332 * NS / DT))]
    w = {"time": t}
    w["vdd2"] = [ramp(x, 10 * NS, 110 * NS, 0, VDD2) for x in t]
    w["vdd"] = [ramp(x, 150 * NS, 250 * NS, 0, VDD) for x in t]
    pd = []
    for x, v in zip(t, w["vdd"]):
        level = v
        for n, tf in enumerate(pd_falls):
            if x >= tf:
                level = 0.0 if n % 2 == 0 else v
        pd.append(level)
    w["pd_pin"] = pd
    for node in pp.AT_RISK[1:]:
        w[node] = list(w["vdd"])
    for node, at, height in bumps:
        w[node] = [max(v, v2 + bump(x, at - NS, at + NS, height + 1e-3) - 1e-3)
                   for x, v, v2 in zip(t, w[node], w["vdd2"])]
    for c in range(16):
        w[f"xdut.xcore.csup{c}"] = [max(v, min(0.8, v2 - 0.2))
                                    for v, v2 in zip(w[f"xdut.xcore.csup{c}"], w["vdd2"])]
    w["i_vdd"] = [sum(bump(x, at - NS, at + NS, peak) for at, peak in header)
                  - 20e-6 * (150 * NS < x < 250 * NS) for x in t]
    w["i_vdd2"] = [sum(bump(x, at - NS, at + NS, peak) for at, peak in backfed)
                   - bump(x, 10 * NS, 110 * NS, 40e-6) for x in t]
    w["clk"] = [VDD if int(x / (10 * NS)) >= 1 and (x % (10 * NS)) < 5 * NS else 0.0 for x in t]
    w["rdy"] = [VDD if x > 280 * NS else 0.0 for x in t]
    for b in range(16):
        column = []
        for x in t:
            v = 0.0
            for n, a in enumerate(a for a in ACCESSES if a["op"] == "R"):
                new = VDD * ((a["word"] >> b) & 1)
                if wrong == (n, b):
                    new = VDD - new
                v = step(x, a["clk"] + 2 * NS, v, new)
            column.append(v)
        w[f"q{b}"] = column
    for r in range(16):
        w[f"xdut.wlb{r}"] = [0.0 if any(a["addr"] == r and a["clk"] + NS <= x <= a["clk"] + 5 * NS
                                        for a in ACCESSES) else VDD for x in t]
    return w


def test_clean_power_up():
    f = pp.figures(synth(), ACCESSES)
    assert f["forward_bias_v"] == pytest.approx(0.0, abs=1e-6)    # all rails at 0 V at the start
    assert f["vdd2_to_vdd_ua"] == pytest.approx(3.0, rel=0.05)      # the read's 500 uA is after PD
    assert f["vdd2_backfed_ua"] == pytest.approx(40.0, rel=0.05)    # 90 uA is after PD falls
    assert f["errors"] == 0 and f["word_line_errors"] == 0


@pytest.mark.parametrize("first, second", [(0.12, 0.05), (0.05, 0.12)])
def test_worst_forward_bias_in_either_node(first, second):
    w = synth(bumps=[("xdut.xcore.csup3", 60 * NS, first), ("xdut.cs9", 200 * NS, second)])
    assert pp.figures(w, ACCESSES)["forward_bias_v"] == pytest.approx(0.12, abs=0.002)


def test_forward_bias_of_vdd_and_vddp_after_the_ramp():
    w = synth(bumps=[("xdut.vddp", 280 * NS, 0.07)])
    assert pp.figures(w, ACCESSES)["forward_bias_v"] == pytest.approx(0.07, abs=0.002)
    # VDD itself ahead of VDD2 (the forbidden order): the sign is V(node) - V(VDD2)
    w = synth()
    w["vdd"] = [v + 0.4 * (x < 50 * NS) for x, v in zip(w["time"], w["vdd"])]
    assert pp.figures(w, ACCESSES)["forward_bias_v"] == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("first, second", [(3e-6, 8e-6), (8e-6, 3e-6)])
def test_header_current_peak_while_pd_is_high(first, second):
    w = synth(header=((100 * NS, first), (130 * NS, second), (315 * NS, 500e-6)))
    assert pp.figures(w, ACCESSES)["vdd2_to_vdd_ua"] == pytest.approx(8.0, rel=0.05)


def test_current_into_vdd_is_netted_while_vdd_ramps():
    # 26 uA into VDD while its source delivers 20 uA leaves 6 uA; the same pulse before the ramp
    # counts whole, and VDD's own charging current never counts
    assert pp.figures(synth(header=((200 * NS, 26e-6),)), ACCESSES)["vdd2_to_vdd_ua"] == \
        pytest.approx(6.0, rel=0.05)
    assert pp.figures(synth(header=((100 * NS, 26e-6),)), ACCESSES)["vdd2_to_vdd_ua"] == \
        pytest.approx(26.0, rel=0.05)
    assert pp.figures(synth(header=()), ACCESSES)["vdd2_to_vdd_ua"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("at, counted", [(245 * NS, 12.0), (253 * NS, 0.0)])
def test_current_after_the_first_clock_edge_is_not_counted(at, counted):
    # CLK first rises at 250 ns, as VDD's ramp ends; PD falls at 262 ns. 32 uA at 245 ns nets
    # 12 uA against VDD's 20 uA charging current.
    w = synth(header=((at, 32e-6),))
    assert pp.figures(w, ACCESSES)["vdd2_to_vdd_ua"] == pytest.approx(counted, abs=0.3)


def test_clock_must_start():
    w = synth()
    w["clk"] = [0.0] * len(w["time"])
    with pytest.raises(ValueError):
        pp.figures(w, ACCESSES)


def test_wrong_bit_is_an_error():
    assert pp.figures(synth(wrong=(1, 5)), ACCESSES)["errors"] == 1


def test_pd_must_fall_once():
    with pytest.raises(ValueError):
        pp.figures(synth(pd_falls=()), ACCESSES)
    with pytest.raises(ValueError):
        pp.figures(synth(pd_falls=(262 * NS, 266 * NS, 270 * NS)), ACCESSES)


def test_garbled_and_missing_input(tmp_path):
    w = synth()
    del w["xdut.xcore.csup7"]
    with pytest.raises(KeyError):
        pp.figures(w, ACCESSES)
    p = tmp_path / "powerup.txt"
    p.write_text("time i_vdd v(vdd)\n0 0 0\n1e-9 nan 0.1\n")
    with pytest.raises(ValueError):
        read_wrdata(str(p))
    p.write_text("time v(vdd)\n0 0\n1e-9 0.1\n")
    with pytest.raises(ValueError):
        read_wrdata(str(p), need=["vdd", "i_vdd"])
    with pytest.raises(ValueError):
        pp.figures(synth(), ACCESSES[:3])       # row 15 never read
