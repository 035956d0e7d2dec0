# ==============================================================================================
# test_macro_post.py  whole-macro figures on synthetic waveforms
# ==============================================================================================
import pytest

from synthetic import step

import macro_post as mp
from waveforms import read_wrdata

VDD = 1.5
DT = 10e-12
NS = 1e-9


def pulse(t, t_on, t_off, low, high):
    return step(t, t_on, low, high) if t < (t_on + t_off) / 2 else step(t, t_off, high, low)


ACCESSES = [
    {"op": "W", "clk": 20 * NS, "addr": 3, "word": 0x5555},
    {"op": "R", "clk": 30 * NS, "addr": 3, "word": 0x5555},
    {"op": "R", "clk": 40 * NS, "addr": 0, "word": 0xAAAA},
]


def synth(delays=None, dv_sae=0.15, dv_wl=0.002, drop=None, flip=None, rdy_low_at=None,
          extra_sae=False, late_preb=0.0, ar0_edges=(), pre_after_fall=None):
    """Waveforms of the three accesses above. delays[(read index, bit)] sets a Q edge's delay
    after the clock (default 2 ns); drop removes a Q edge; flip makes a bit end wrong."""
    delays = delays or {}
    t = [k * DT for k in range(int(52 * NS / DT))]
    w = {"time": t, "vdd": [VDD] * len(t)}
    clk_edges = [10 * NS * n for n in range(1, 6)]
    w["clk"] = [VDD if any(e <= x < e + 5 * NS for e in clk_edges) else 0.0 for x in t]
    w["rdy"] = [0.0 if rdy_low_at is not None and abs(x - rdy_low_at) < 2 * NS else VDD for x in t]
    q_words = [0xAAAA] + [a["word"] for a in ACCESSES if a["op"] == "R"]
    reads = [a for a in ACCESSES if a["op"] == "R"]
    for b in range(16):
        col = []
        for x in t:
            v = VDD * ((q_words[0] >> b) & 1)
            for n, a in enumerate(reads):
                if drop == (n, b):
                    continue
                new = VDD * ((a["word"] >> b) & 1)
                if flip == (n, b):
                    new = VDD - new
                v = step(x, a["clk"] + delays.get((n, b), 2 * NS), v, new)
            col.append(v)
        w[f"q{b}"] = col
    for r in range(16):
        w[f"xdut.wlb{r}"] = [VDD] * len(t)
    w["xdut.sae"] = [0.0] * len(t)
    w["xdut.wden"] = [0.0] * len(t)
    w["xdut.preb"] = [0.0] * len(t)
    for c in range(16):
        w[f"xdut.bl{c}"] = [VDD] * len(t)
        w[f"xdut.blb{c}"] = [VDD] * len(t)
        w[f"xdut.xcore.xr0c{c}_c1"] = [0.0] * len(t)
    for n in mp.REQUEST:
        w[n] = [0.0] * len(t)
    # PRE low through each access, back up pre_after_fall[i] after CLK falls (default 1.6 ns)
    lat = pre_after_fall or [1.6 * NS] * len(ACCESSES)
    w["xdut.pre"] = [0.0 if any(a["clk"] - 0.1 * NS <= x < a["clk"] + 5 * NS + d
                                for a, d in zip(ACCESSES, lat)) else VDD for x in t]
    for e in ar0_edges:
        w["xdut.ar0"] = [VDD - v if x >= e else v for x, v in zip(t, w["xdut.ar0"])]
    for a in ACCESSES:
        c0 = a["clk"]
        for k, x in enumerate(t):
            w["xdut.preb"][k] = max(w["xdut.preb"][k], pulse(x, c0 + 1.0 * NS, c0 + 6.0 * NS + late_preb, 0, VDD))
            w[f"xdut.wlb{a['addr']}"][k] = min(w[f"xdut.wlb{a['addr']}"][k], pulse(x, c0 + 1.2 * NS, c0 + 5.5 * NS, VDD, 0))
            if a["addr"] == 0:
                w["xdut.xcore.xr0c0_c1"][k] = max(w["xdut.xcore.xr0c0_c1"][k], pulse(x, c0 + 1.3 * NS, c0 + 5.6 * NS, 0, VDD))
            if a["op"] == "W":
                w["xdut.wden"][k] = max(w["xdut.wden"][k], pulse(x, c0 + 1.1 * NS, c0 + 5.8 * NS, 0, VDD))
            else:
                w["xdut.sae"][k] = max(w["xdut.sae"][k], pulse(x, c0 + 1.8 * NS, c0 + 5.8 * NS, 0, VDD))
                if extra_sae:
                    w["xdut.sae"][k] = max(w["xdut.sae"][k], pulse(x, c0 + 6.5 * NS, c0 + 7.0 * NS, 0, VDD))
                for c in range(16):
                    # BL falls by dv_wl at the word-line edge, then dv_sae by the SAE edge (column 7 less)
                    dv = dv_sae * (0.5 if c == 7 else 1.0)
                    if c0 + 1.2 * NS <= x <= c0 + 6 * NS:
                        w[f"xdut.bl{c}"][k] = VDD - dv_wl - dv * (x - c0 - 1.2 * NS) / (0.6 * NS)
    return w


def test_clean_run():
    f = mp.figures(synth(), ACCESSES)
    assert f["errors"] == 0
    assert f["access_edges"] == 32
    assert f["access_ns"] == pytest.approx(2.0, abs=0.02)
    assert f["wl_pulse_errors"] == 0 and f["sae_pulse_errors"] == 0
    assert f["pre_c1_overlap_ns"] == pytest.approx(0.0, abs=0.02)
    assert f["wden_pre_overlap_ns"] == pytest.approx(0.0, abs=0.2)
    assert f["dv_sae_min_mv"] == pytest.approx(77, abs=3)     # column 7: half of 150 mV + 2 mV
    assert f["dv_sae_max_mv"] == pytest.approx(152, abs=3)
    assert f["bl_diff_at_wl_mv"] == pytest.approx(2, abs=0.5)


@pytest.mark.parametrize("slow", [(0, 5), (1, 12)])
def test_worst_edge_in_either_read_and_direction(slow):
    f = mp.figures(synth(delays={slow: 3.5 * NS}), ACCESSES)
    assert f["access_ns"] == pytest.approx(3.5, abs=0.02)
    assert f["errors"] == 0


def test_missing_edge_and_wrong_bit_are_errors():
    assert mp.figures(synth(drop=(1, 3)), ACCESSES)["errors"] == 1
    # a bit read wrong is an error, and the next read of it then finds no edge: a second error
    f = mp.figures(synth(flip=(0, 4)), ACCESSES)
    assert f["errors"] == 2
    assert f["access_edges"] == 30


def test_access_while_not_ready_loses_the_word():
    assert mp.figures(synth(rdy_low_at=30 * NS), ACCESSES)["errors"] == 16


def test_second_sae_pulse_and_late_precharge_are_seen():
    assert mp.figures(synth(extra_sae=True), ACCESSES)["sae_pulse_errors"] == 2
    f = mp.figures(synth(late_preb=-1.0 * NS), ACCESSES)   # precharge back on 0.6 ns before C1 of row 0 falls
    assert f["pre_c1_overlap_ns"] == pytest.approx(0.6, abs=0.05)


def test_garbled_and_missing_input(tmp_path):
    p = tmp_path / "macro.txt"
    p.write_text("time v(clk)\n0 0\n1e-9 1.5 7\n")
    with pytest.raises(ValueError):
        read_wrdata(str(p))
    p.write_text("time v(clk)\n0 0\n1e-9 1.5\n")
    with pytest.raises(ValueError):
        read_wrdata(str(p), need=["clk", "vdd"])
    with pytest.raises(OSError):
        read_wrdata(str(tmp_path / "absent.txt"))
    w = synth()
    del w["xdut.xcore.xr0c0_c1"]
    for c in range(1, 16):
        del w[f"xdut.xcore.xr0c{c}_c1"]
    with pytest.raises(ValueError):
        mp.figures(w, ACCESSES)


def test_first_read_may_find_its_word_held():
    # Q holds 0x5555 from power-up for bit 0 only: the first read's bit 0 has no edge, no error
    w = synth()
    w["q0"] = [VDD if x < 32 * NS else q for x, q in zip(w["time"], w["q0"])]
    f = mp.figures(w, ACCESSES)
    assert f["errors"] == 0
    assert f["access_edges"] == 31
    # the same held bit on the second read is an error
    w = synth(drop=(1, 0))
    assert mp.figures(w, ACCESSES)["errors"] == 1


def test_read_order_must_complement():
    bad = ACCESSES + [{"op": "R", "clk": 50 * NS, "addr": 0, "word": 0xAAAA}]
    with pytest.raises(ValueError):
        mp.figures(synth(), bad)


def test_bitline_swing():
    # BL falls from 1.2 ns at dv_sae / 0.6 ns until 6 ns after the edge: 2 mV + 8 x dv_sae
    assert mp.figures(synth(), ACCESSES)["bl_swing_max_v"] == pytest.approx(1.202, abs=0.01)
    assert mp.figures(synth(dv_sae=0.05), ACCESSES)["bl_swing_max_v"] == pytest.approx(0.402, abs=0.01)


def test_request_change_under_an_open_word_line():
    # the word line of each access is low from 1.2 to 5.5 ns after its edge
    f = mp.figures(synth(ar0_edges=[23 * NS]), ACCESSES)
    assert f["req_changes_under_wl"] == 1
    f = mp.figures(synth(ar0_edges=[27 * NS, 28.5 * NS]), ACCESSES)
    assert f["req_changes_under_wl"] == 0
    assert f["req_setup_min_ns"] == pytest.approx(1.5, abs=0.02)


def test_request_settle_takes_the_latest_change():
    for edges in ([26 * NS, 29 * NS], [29 * NS, 26 * NS]):
        assert mp.figures(synth(ar0_edges=edges), ACCESSES)["req_setup_min_ns"] == pytest.approx(1.0, abs=0.02)


def test_pre_latency_known_answer():
    f = mp.figures(synth(), ACCESSES)
    assert f["pre_latency_max_ns"] == pytest.approx(1.6, abs=0.03)
    assert f["pre_latency_min_ns"] == pytest.approx(1.6, abs=0.03)


@pytest.mark.parametrize("lat", [[1.0, 2.5, 1.6], [2.5, 1.0, 1.6], [1.6, 2.5, 1.0]])
def test_pre_latency_worst_and_best_in_any_order(lat):
    f = mp.figures(synth(pre_after_fall=[x * NS for x in lat]), ACCESSES)
    assert f["pre_latency_max_ns"] == pytest.approx(2.5, abs=0.03)
    assert f["pre_latency_min_ns"] == pytest.approx(1.0, abs=0.03)


def test_pre_that_never_rises_fails():
    w = synth()
    w["xdut.pre"] = [0.0] * len(w["time"])
    with pytest.raises(ValueError):
        mp.figures(w, ACCESSES)


def loop_waves(c1_high=(2.3, 2.7), wlen=(2.0, 2.9), sae=2.8, bl15=1.2, bl0_low=1.0):
    """The nodes of one read of row 15 at 10 ns: edges in ns after the clock."""
    t = [k * DT for k in range(int(20 * NS / DT))]
    c0 = 10 * NS
    w = {"time": t, "clk": [VDD if c0 <= x < c0 + 5 * NS else 0.0 for x in t],
         "xdut.vddp": [VDD] * len(t), "xdut.sae": [pulse(x, c0 + sae * NS, c0 + 6 * NS, 0, VDD) for x in t],
         "xdut.wlen": [pulse(x, c0 + wlen[0] * NS, c0 + wlen[1] * NS, 0, VDD) for x in t],
         "xdut.xcore.xr15c15_c1": [pulse(x, c0 + c1_high[0] * NS, c0 + c1_high[1] * NS, 0, 1.0)
                                   for x in t]}
    for c in range(16):
        w[f"xdut.bl{c}"] = [VDD] * len(t)
        w[f"xdut.blb{c}"] = [VDD] * len(t)
    w["xdut.bl15"] = [pulse(x, c0 + 2.4 * NS, c0 + 6.5 * NS, VDD, bl15) for x in t]
    w["xdut.blb0"] = [pulse(x, c0 + 2.4 * NS, c0 + 6.5 * NS, VDD, bl0_low) for x in t]
    return w


LOOP_READS = [{"op": "W", "clk": 0.0, "addr": 15, "word": 0}, {"op": "R", "clk": 10 * NS, "addr": 15, "word": 0}]


def test_loop_known_answer():
    f = mp.loop_figures(loop_waves(), LOOP_READS, VDD / 2, 10 * NS)
    assert f["wlen_width_ns"] == pytest.approx(0.9, abs=0.02)
    assert f["far_c1_high_ns"] == pytest.approx(0.4, abs=0.02)
    assert f["dv_sae_far_mv"] == pytest.approx(300, abs=3)
    assert f["loop_swing_v"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("bl15, bl0_low, swing", [(0.7, 1.2, 0.8), (1.2, 0.7, 0.8)])
def test_loop_swing_worst_of_either_column(bl15, bl0_low, swing):
    f = mp.loop_figures(loop_waves(bl15=bl15, bl0_low=bl0_low), LOOP_READS, VDD / 2, 10 * NS)
    assert f["loop_swing_v"] == pytest.approx(swing, abs=0.01)


def test_loop_without_far_read_fails():
    with pytest.raises(ValueError):
        mp.loop_figures(loop_waves(), [LOOP_READS[0]], VDD / 2, 10 * NS)


def test_loop_c1_that_never_opens_fails():
    w = loop_waves()
    w["xdut.xcore.xr15c15_c1"] = [0.0] * len(w["time"])
    with pytest.raises(ValueError):
        mp.loop_figures(w, LOOP_READS, VDD / 2, 10 * NS)


def test_loop_without_sae_leaves_out_only_the_differential():
    w = loop_waves()
    w["xdut.sae"] = [0.0] * len(w["time"])
    f = mp.loop_figures(w, LOOP_READS, VDD / 2, 10 * NS)
    assert "dv_sae_far_mv" not in f
    assert f["wlen_width_ns"] == pytest.approx(0.9, abs=0.02)
