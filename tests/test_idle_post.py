# ==============================================================================================
# test_idle_post.py  active-idle leakage figures, known answers
# ==============================================================================================
import pytest

import idle_post as ip

US = 1e-6
VDD = 1.6


def synth(i_vdd=3e-6, i_vdd2=1.096e-6, early_extra=0.0):
    """Constant delivered currents (ngspice's i(V) is their negative), an extra current over the
    early window, every CS and WLB high, the clock low, the array in its checkerboard."""
    t = [k * 0.005 * US for k in range(201)]
    n = len(t)
    w = {"time": t, "vdd": [VDD] * n, "clk": [0.0] * n, "xdut.pda": [0.0] * n,
         "xdut.vddp": [VDD - 0.001] * n}
    extra = [early_extra if ip.EARLY[0] - 0.005 * US <= x <= ip.EARLY[1] + 0.005 * US else 0.0
             for x in t]
    w["i(vvdd)"] = [-(i_vdd + e) for e in extra]
    w["i(vvdd2)"] = [-i_vdd2] * n
    for k in range(16):
        w[f"xdut.cs{k}"] = [VDD] * n
        w[f"xdut.wlb{k}"] = [VDD] * n
    for r in range(16):
        for c in range(16):
            w[f"xdut.xcore.xr{r}c{c}_d"] = [VDD * ((r + c) % 2)] * n
    return w


def test_known_answer():
    # 4.096 uA over 256 bits is 16 nA a bit
    f = ip.figures(synth())
    assert f["idle_na_per_bit"] == pytest.approx(16.0, rel=1e-3)
    assert f["idle_vdd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert f["idle_vdd2_ua"] == pytest.approx(1.096, rel=1e-3)
    assert f["idle_change_pct"] == pytest.approx(0.0, abs=1e-6)


def test_both_rails_count():
    assert ip.figures(synth(i_vdd=0.0))["idle_na_per_bit"] == pytest.approx(1096 / 256, rel=1e-3)
    assert ip.figures(synth(i_vdd2=0.0))["idle_na_per_bit"] == pytest.approx(3000 / 256, rel=1e-3)


def test_change_from_early_to_late():
    # 0.4096 uA more early than late: 10 % of the late current
    f = ip.figures(synth(early_extra=0.4096e-6))
    assert f["idle_change_pct"] == pytest.approx(10.0, rel=1e-2)
    assert f["idle_na_per_bit"] == pytest.approx(16.0, rel=1e-3)


def test_swapped_current_sign_fails():
    w = synth()
    w["i(vvdd)"] = [-x for x in w["i(vvdd)"]]
    w["i(vvdd2)"] = [-x for x in w["i(vvdd2)"]]
    with pytest.raises(ValueError):
        ip.figures(w)


def test_running_clock_fails():
    w = synth()
    w["clk"] = [VDD if (k // 2) % 2 else 0.0 for k in range(len(w["time"]))]
    with pytest.raises(ValueError):
        ip.figures(w)


def test_low_column_select_fails():
    w = synth()
    w["xdut.cs5"] = [0.0] * len(w["time"])
    with pytest.raises(ValueError):
        ip.figures(w)


def test_open_word_line_fails():
    w = synth()
    w["xdut.wlb9"] = [0.0] * len(w["time"])
    with pytest.raises(ValueError):
        ip.figures(w)


def test_power_down_fails():
    w = synth()
    w["xdut.pda"] = [VDD] * len(w["time"])
    with pytest.raises(ValueError):
        ip.figures(w)


def test_lost_bit_fails():
    w = synth()
    w["xdut.xcore.xr3c3_d"] = [VDD] * len(w["time"])
    with pytest.raises(ValueError):
        ip.figures(w)


def test_short_record_fails():
    w = {k: v[:100] for k, v in synth().items()}
    with pytest.raises(ValueError):
        ip.figures(w)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ip.main(str(tmp_path))
