# ==============================================================================================
# test_write_post.py  known answers of the write figures
# ==============================================================================================
import pytest

from synthetic import ramp

import write_post as wp
from waveforms import read_wrdata

VDD = 1.5
NS = 1e-9


def synth(wl0=1.0, up0=(1.1, 1.5), down0=(1.1, 1.3), wl15=5.0, up15=(5.1, 5.9), down15=(5.1, 5.4)):
    """Word line 0 falls (50 %) at wl0 ns and row 0's cell flips: its rising node ramps 0 -> VDD
    over up0 (ns), its falling node VDD -> 0 over down0; likewise row 15."""
    t = [k * 0.01 * NS for k in range(1001)]
    w = {"time": t, "vdd": [VDD] * len(t)}
    w["wlb0"] = [ramp(x, (wl0 - 0.05) * NS, (wl0 + 0.05) * NS, VDD, 0) for x in t]
    w["wlb15"] = [ramp(x, (wl15 - 0.05) * NS, (wl15 + 0.05) * NS, VDD, 0) for x in t]
    w["xc0.db"] = [ramp(x, up0[0] * NS, up0[1] * NS, 0, VDD) for x in t]
    w["xc0.d"] = [ramp(x, down0[0] * NS, down0[1] * NS, VDD, 0) for x in t]
    w["xc15.d"] = [ramp(x, up15[0] * NS, up15[1] * NS, 0, VDD) for x in t]
    w["xc15.db"] = [ramp(x, down15[0] * NS, down15[1] * NS, VDD, 0) for x in t]
    return w


def test_known_answer():
    # row 0: 90 % of the rise at 1.1 + 0.9 * 0.4 = 1.46 ns, 0.46 ns after the word line;
    # row 15: 5.1 + 0.9 * 0.8 = 5.82 ns, 0.82 ns after it. The worst is row 15's.
    f = wp.figures(synth())
    assert f["write_errors"] == 0
    assert f["write_ns"] == pytest.approx(0.82, abs=0.01)


def test_worst_in_both_orders():
    slow_first = wp.figures(synth(up0=(1.1, 2.1), up15=(5.1, 5.5)))
    assert slow_first["write_ns"] == pytest.approx(1.1 + 0.9 - 1.0, abs=0.01)
    slow_last = wp.figures(synth(up0=(1.1, 1.5), up15=(5.1, 6.1)))
    assert slow_last["write_ns"] == pytest.approx(5.1 + 0.9 - 5.0, abs=0.01)


def test_falling_node_can_be_the_later():
    # the falling node reaches 10 % at 1.1 + 0.9 * 1.0 = 2.0 ns, after the rising node
    f = wp.figures(synth(down0=(1.1, 2.1), up15=(5.1, 5.3), down15=(5.1, 5.3)))
    assert f["write_ns"] == pytest.approx(1.0, abs=0.01)


def test_cell_that_does_not_flip_is_an_error():
    # row 15's nodes swapped: the node that must rise falls
    w = synth()
    w["xc15.d"], w["xc15.db"] = w["xc15.db"], w["xc15.d"]
    assert wp.figures(w)["write_errors"] == 1


def test_no_word_line_fails():
    w = synth()
    w["wlb0"] = [VDD] * len(w["time"])
    with pytest.raises(ValueError):
        wp.figures(w)


def test_missing_and_garbled_input_fail(tmp_path):
    p = tmp_path / "write.txt"
    p.write_text("time v(vdd) v(wlb0)\n0 1.5 1.5\n1e-9 1.5 0\n")
    with pytest.raises(ValueError):
        read_wrdata(str(p), ["time", "vdd", "wlb0", "xc0.d"])
    p.write_text("time v(vdd)\n0 1.5\n1e-9 nan\n")
    with pytest.raises(ValueError):
        read_wrdata(str(p), ["time", "vdd"])
    with pytest.raises(FileNotFoundError):
        wp.main(str(tmp_path / "nothing"))
