# ==============================================================================================
# test_leakage_post.py  standby leakage figures, known answers
# ==============================================================================================
import pytest

import leakage_post as lp

US = 1e-6


def synth(i_vdd=300e-9, i_vdd2=212e-9, early_extra=0.0, vddp_slope=0.0, x3=0.0, outf7=1.5,
          sae=0.0, c_vddp=5e-12, i_fix=2e-6, fix_leak=0.0, switch=(100e-9, -50e-9, 30e-9)):
    """Constant supply currents (delivered, A; ngspice's i(V) is their negative), with an extra
    current over the early window, and VDDP = 0.05 V + slope * t. From 1.0 us the fixture feeds
    i_fix into VDDP's c_vddp. switch: the switch device's id, ibd and igidl."""
    t = [k * 0.005 * US for k in range(221)]
    w = {"time": t}
    extra = [early_extra if lp.EARLY[0] - 0.02 * US <= x <= lp.EARLY[1] + 0.02 * US else 0.0
             for x in t]
    w["i(vvdd)"] = [-(i_vdd + e) for e in extra]
    w["i(vvdd2)"] = [-i_vdd2] * len(t)
    on = [x > 1.0 * US + 1e-15 for x in t]
    w["i(vcfix)"] = [i_fix if o else fix_leak for o in on]
    w["xdut.vddp"] = [0.05 + vddp_slope * x + (i_fix / c_vddp * (x - 1.0 * US) if o else 0.0)
                      for x, o in zip(t, on)]
    w["vdd"] = [1.5] * len(t)
    for name, value in zip(("id", "ibd", "igidl"), switch):
        w[f"{lp.SWITCH}[{name}]"] = [value] * len(t)
    for r in range(16):
        w[f"xdut.xdec.x{r}"] = [x3 if r == 3 else 0.001] * len(t)
    for b in range(16):
        w[f"xdut.xsa{b}.outt"] = [0.0] * len(t)
        w[f"xdut.xsa{b}.outf"] = [outf7 if b == 7 else 0.0] * len(t)
    w["xdut.sae"] = [sae] * len(t)
    return w


def test_known_answer():
    # 512 nA over 256 bits is 2 nA a bit
    f = lp.figures(synth())
    assert f["leak_na_per_bit"] == pytest.approx(2.0, rel=1e-3)
    assert f["leak_change_pct"] == pytest.approx(0.0, abs=1e-6)


def test_both_rails_count():
    # the VDD2 share alone would give 212/256 nA; the VDD share alone 300/256
    assert lp.figures(synth(i_vdd=0.0))["leak_na_per_bit"] == pytest.approx(212 / 256, rel=1e-3)
    assert lp.figures(synth(i_vdd2=0.0))["leak_na_per_bit"] == pytest.approx(300 / 256, rel=1e-3)


def test_change_from_early_to_late():
    # 51.2 nA more early than late: 10 % of the late current
    f = lp.figures(synth(early_extra=51.2e-9))
    assert f["leak_change_pct"] == pytest.approx(10.0, rel=1e-2)
    assert f["leak_na_per_bit"] == pytest.approx(2.0, rel=1e-3)


def test_vddp_slope_sign():
    # VDDP falling 10 mV a microsecond
    f = lp.figures(synth(vddp_slope=-0.01 / US))
    assert f["vddp_slope_mv_per_us"] == pytest.approx(-10.0, rel=1e-3)
    f = lp.figures(synth(vddp_slope=+0.01 / US))
    assert f["vddp_slope_mv_per_us"] == pytest.approx(10.0, rel=1e-3)


def test_swapped_current_sign_fails():
    w = synth()
    w["i(vvdd)"] = [-x for x in w["i(vvdd)"]]
    w["i(vvdd2)"] = [-x for x in w["i(vvdd2)"]]
    with pytest.raises(ValueError):
        lp.figures(w)


def test_short_record_fails():
    w = synth()
    n = 150
    w = {k: v[:n] for k, v in w.items()}
    with pytest.raises(ValueError):
        lp.figures(w)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lp.main(str(tmp_path))


def test_always_on_input_distance_from_rail():
    # every input at a rail but x_1..x_15 at 1 mV: 1 mV
    assert lp.figures(synth())["ao_input_from_rail_mv"] == pytest.approx(1.0, abs=1e-6)
    # x3 at 0.3 V is 300 mV from ground; OUTF of column 7 at 1.2 V is 300 mV from VDD
    assert lp.figures(synth(x3=0.3))["ao_input_from_rail_mv"] == pytest.approx(300, abs=1e-3)
    assert lp.figures(synth(outf7=1.2))["ao_input_from_rail_mv"] == pytest.approx(300, abs=1e-3)
    assert lp.figures(synth(x3=0.2, outf7=1.1))["ao_input_from_rail_mv"] == pytest.approx(400, abs=1e-3)
    assert lp.figures(synth(x3=0.4, outf7=1.3))["ao_input_from_rail_mv"] == pytest.approx(400, abs=1e-3)
    # SAE enters the Q latch's stacks: at 0.25 V it is 250 mV from ground
    assert lp.figures(synth(sae=0.25))["ao_input_from_rail_mv"] == pytest.approx(250, abs=1e-3)


def test_no_always_on_input_fails():
    w = {k: v for k, v in synth().items() if not k.startswith(("xdut.xdec", "xdut.xsa", "xdut.sae"))}
    with pytest.raises(ValueError):
        lp.figures(w)


def test_switch_current():
    # 100 nA of channel, 50 nA of drain junction (bulk to drain, negative) and 30 nA of GIDL
    assert lp.figures(synth())["switch_na"] == pytest.approx(180.0, rel=1e-6)
    # a forward junction would subtract
    assert lp.figures(synth(switch=(100e-9, 50e-9, 30e-9)))["switch_na"] == \
        pytest.approx(80.0, rel=1e-6)


def test_vddp_capacitance_and_charge_share():
    # 5 pF falling 10 mV a microsecond supplies 50 nA of the 512 nA: 9.77 %
    f = lp.figures(synth(vddp_slope=-0.01 / US))
    assert f["vddp_c_pf"] == pytest.approx(5.0, rel=1e-3)
    assert f["cdvdt_pct"] == pytest.approx(50 / 512 * 100, rel=1e-3)
    # 10 pF and twice the share; a rising VDDP counts as much as a falling one
    f = lp.figures(synth(vddp_slope=0.01 / US, c_vddp=10e-12))
    assert f["vddp_c_pf"] == pytest.approx(10.0, rel=1e-3)
    assert f["cdvdt_pct"] == pytest.approx(100 / 512 * 100, rel=1e-3)


def test_settled_vddp_has_no_share():
    assert lp.figures(synth())["cdvdt_pct"] == pytest.approx(0.0, abs=1e-9)


def test_fixture_that_does_not_charge_fails():
    with pytest.raises(ValueError):
        lp.figures(synth(i_fix=0.0))


def test_fixture_leaking_in_the_window_fails():
    with pytest.raises(ValueError):
        lp.figures(synth(fix_leak=5e-9))


def test_no_switch_current_recorded_fails():
    w = synth()
    del w[f"{lp.SWITCH}[igidl]"]
    with pytest.raises(KeyError):
        lp.figures(w)
