# ==============================================================================================
# test_wakeup_post.py  wake-up figures, known answers
# ==============================================================================================
import pytest

from synthetic import step

import wakeup_post as wk

VDD = 1.5
NS = 1e-9
DT = 20e-12


# read row 15 before power-down (PD 20-60 ns), then row 0 on every edge after it
ACCESSES = [{"op": "R", "clk": 10 * NS, "addr": 15, "word": 0xAAAA}] + [
    {"op": "R", "clk": k * NS, "addr": 0, "word": 0x5555} for k in (70, 80, 90)]


def synth(q_delay=None, rdy_up=75 * NS, wrong_after=False, c1_in_pd=0.02, vddp_at_fall=0.0,
          clk_late=0.0, burst=(60 * NS, 63 * NS), rdy_bumps=()):
    """RDY low from PD's rise to rdy_up; the first read taken after wake-up is the one at 80 ns.
    q_delay[bit] sets that read's Q edge after its clock (default 3 ns). PDA is up from 21 ns
    to 63 ns (t_rst 3 ns after PD falls at 60 ns); VDD delivers 0.1 mA, and 2 mA over burst.
    rdy_bumps: (time, level) of 1 ns bumps of RDY."""
    q_delay = q_delay or {}
    t = [k * DT for k in range(int(102 * NS / DT))]
    w = {"time": t, "vdd": [VDD] * len(t)}
    w["clk"] = [VDD if ((x - clk_late) % (10 * NS)) < 5 * NS and x - clk_late >= 10 * NS - DT / 2
                else 0.0 for x in t]
    w["pd"] = [step(x, 20 * NS, 0, VDD) if x < 40 * NS else step(x, 60 * NS, VDD, 0) for x in t]
    w["rdy"] = [0.0 if 20 * NS <= x < rdy_up else VDD for x in t]
    for tb, level in rdy_bumps:
        w["rdy"] = [level if tb <= x < tb + NS else y for x, y in zip(t, w["rdy"])]
    w["xdut.pda"] = [VDD if 21 * NS <= x < 63 * NS else 0.0 for x in t]
    w["i(vvdd)"] = [-2e-3 if burst[0] <= x < burst[1] else -0.1e-3 for x in t]
    w["xdut.vddp"] = [vddp_at_fall if 25 * NS < x < 65 * NS else VDD for x in t]
    w["xdut.xcore.xr0c0_c1"] = [c1_in_pd if 21 * NS < x < 59 * NS else 0.0 for x in t]
    first_after = 80 * NS if rdy_up <= 80 * NS else 90 * NS
    for b in range(16):
        before = VDD * ((0xAAAA >> b) & 1)
        after = VDD * ((0x5555 >> b) & 1)
        if wrong_after and b == 3:
            after = before
        w[f"q{b}"] = [step(x, 12 * NS, 0.0, before) if x < 40 * NS else
                      step(x, first_after + q_delay.get(b, 3 * NS), before, after) for x in t]
    return w


def test_known_answer():
    # PD falls at 60 ns; the first read after it is at 80 ns, its last Q edge at 83 ns
    f = wk.figures(synth(), ACCESSES)
    assert f["wakeup_errors"] == 0
    assert f["wakeup_ns"] == pytest.approx(23.0, abs=0.05)
    assert f["vddp_at_pd_fall_v"] == pytest.approx(0.0, abs=1e-6)
    assert f["c1_pd_max_v"] == pytest.approx(0.02, abs=1e-6)


def test_slowest_bit_in_both_orders():
    f = wk.figures(synth(q_delay={0: 5 * NS, 15: 3 * NS}), ACCESSES)
    assert f["wakeup_ns"] == pytest.approx(25.0, abs=0.05)
    f = wk.figures(synth(q_delay={0: 3 * NS, 15: 5 * NS}), ACCESSES)
    assert f["wakeup_ns"] == pytest.approx(25.0, abs=0.05)


def test_later_ready_counts_from_the_read_taken():
    # RDY up only after the 80 ns edge: the first read taken is at 90 ns
    f = wk.figures(synth(rdy_up=85 * NS), ACCESSES)
    assert f["wakeup_ns"] == pytest.approx(33.0, abs=0.05)


def test_wrong_word_after_wake_up_is_an_error():
    f = wk.figures(synth(wrong_after=True), ACCESSES)
    assert f["wakeup_errors"] >= 1
    assert f["wakeup_ns"] is None


def test_vddp_and_c1_reported():
    f = wk.figures(synth(vddp_at_fall=0.4, c1_in_pd=0.3), ACCESSES)
    assert f["vddp_at_pd_fall_v"] == pytest.approx(0.4, abs=1e-6)
    assert f["c1_pd_max_v"] == pytest.approx(0.3, abs=1e-6)


def test_no_c1_recorded_fails():
    w = synth()
    del w["xdut.xcore.xr0c0_c1"]
    with pytest.raises(ValueError):
        wk.figures(w, ACCESSES)


def test_pd_never_falls_fails():
    w = synth()
    w["pd"] = [step(x, 20 * NS, 0, VDD) for x in w["time"]]
    with pytest.raises(ValueError):
        wk.figures(w, ACCESSES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wk.main(str(tmp_path), "tests/cases/wakeup_accesses.csv")


def test_clock_pin_later_than_the_table():
    # the pin's edge lags the table's time by 0.1 ns (its driver): reads are still found
    f = wk.figures(synth(clk_late=0.1 * NS), ACCESSES)
    assert f["wakeup_errors"] == 0
    assert f["wakeup_ns"] == pytest.approx(23.0, abs=0.05)


def test_trst_current_and_window():
    # 2 mA over t_rst, PD's fall (60 ns) to PDA's fall (63 ns)
    f = wk.figures(synth(), ACCESSES)
    assert f["trst_ns"] == pytest.approx(3.0, abs=0.01)
    assert f["trst_vdd_ua"] == pytest.approx(2000, rel=0.01)
    # the same burst before PD falls is outside the window
    f = wk.figures(synth(burst=(56 * NS, 59 * NS)), ACCESSES)
    assert f["trst_vdd_ua"] == pytest.approx(100, rel=0.01)


def test_trst_current_sign_fails():
    w = synth()
    w["i(vvdd)"] = [-x for x in w["i(vvdd)"]]
    with pytest.raises(ValueError):
        wk.figures(w, ACCESSES)


def test_rdy_held_low_in_power_down():
    assert wk.figures(synth(), ACCESSES)["rdy_pd_max_v"] == pytest.approx(0.0, abs=1e-9)
    # the larger of two bumps, in both orders
    f = wk.figures(synth(rdy_bumps=[(30 * NS, 0.3), (45 * NS, 0.8)]), ACCESSES)
    assert f["rdy_pd_max_v"] == pytest.approx(0.8, abs=1e-6)
    f = wk.figures(synth(rdy_bumps=[(30 * NS, 0.8), (45 * NS, 0.3)]), ACCESSES)
    assert f["rdy_pd_max_v"] == pytest.approx(0.8, abs=1e-6)


def test_rdy_outside_power_down_not_counted():
    # RDY high once PDA has fallen (63 ns) is normal operation, and so is RDY falling within
    # 1 ns of PDA's rise (21 ns)
    f = wk.figures(synth(rdy_bumps=[(64 * NS, VDD)]), ACCESSES)
    assert f["rdy_pd_max_v"] == pytest.approx(0.0, abs=1e-9)
    w = synth()
    w["rdy"] = [VDD if x < 21.8 * NS else y for x, y in zip(w["time"], w["rdy"])]
    assert wk.figures(w, ACCESSES)["rdy_pd_max_v"] == pytest.approx(0.0, abs=1e-9)
    w["rdy"] = [VDD if x < 22.2 * NS else y for x, y in zip(w["time"], w["rdy"])]
    assert wk.figures(w, ACCESSES)["rdy_pd_max_v"] == pytest.approx(VDD, abs=1e-9)


def test_no_pda_recorded_fails():
    w = synth()
    del w["xdut.pda"]
    with pytest.raises(ValueError):
        wk.figures(w, ACCESSES)


def test_pda_never_falls_fails():
    w = synth()
    w["xdut.pda"] = [VDD if x >= 21 * NS else 0.0 for x in w["time"]]
    with pytest.raises(ValueError):
        wk.figures(w, ACCESSES)
