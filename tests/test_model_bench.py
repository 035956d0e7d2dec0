# ==============================================================================================
# test_model_bench.py  parsing and timing of the model bench
# ==============================================================================================
import os

import pytest

import model_bench as mb

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CAPS = os.path.join(CASES, "model_core_caps.spice")


# --- extracted capacitance -------------------------------------------------------------------

def test_capacitors_of_the_core_only():
    caps = mb.extracted_capacitors(CAPS)
    assert len(caps) == 7
    assert mb.net_total(caps, "WLB15") == pytest.approx(20.06e-15)


def test_neighbours_sorted_to_their_side():
    table = mb.neighbours(mb.extracted_capacitors(CAPS), "BL0", "BLB0")
    assert table["csup0"] == pytest.approx([4e-15, 4.2e-15])
    assert table["BL1"] == pytest.approx([0.0, 1.5e-15])
    assert "BLB0" not in table and "BL0" not in table


def test_neighbours_with_the_lines_swapped():
    table = mb.neighbours(mb.extracted_capacitors(CAPS), "BLB0", "BL0")
    assert table["BL1"] == pytest.approx([1.5e-15, 0.0])


def test_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt other A B\nC1 A B 1f\n.ends\n")
    with pytest.raises(ValueError):
        mb.extracted_capacitors(str(path))


def test_spice_numbers():
    assert mb.spice_number("4.05345e-15") == pytest.approx(4.05345e-15)
    assert mb.spice_number("12f") == pytest.approx(12e-15)
    assert mb.spice_number("1.5p") == pytest.approx(1.5e-12)
    with pytest.raises(ValueError):
        mb.spice_number("abc")


# --- logs and tables -------------------------------------------------------------------------

def test_echoed_value():
    assert mb.echoed("x\noffset_mv = -7.5\n", "offset_mv") == -7.5


def test_echoed_value_missing_or_twice_fails():
    with pytest.raises(ValueError):
        mb.echoed("nothing here\n", "offset_mv")
    with pytest.raises(ValueError):
        mb.echoed("offset_mv = 1\noffset_mv = 2\n", "offset_mv")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1 2\n1e-12 1 2\n2e-12 1\n")
    with pytest.raises(ValueError):
        mb.read_columns(str(path), 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        mb.read_columns(str(tmp_path / "none.txt"), 3)


# --- timing ----------------------------------------------------------------------------------

def test_rising_and_falling_crossings_differ():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert mb.crossing(t, v, 0.5, rising=True) == pytest.approx(0.5)
    assert mb.crossing(t, v, 0.5, rising=False) == pytest.approx(2.5)


def test_read_timing_in_order():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    clk = [0.0, 1.5, 1.5, 1.5, 1.5, 1.5]
    preb = [1.5, 0.0, 1.5, 1.5, 1.5, 1.5]
    sae = [0.0, 0.0, 0.0, 0.0, 1.5, 1.5]
    t_clk, t_release, t_sae = mb.read_timing(t, clk, preb, sae, 1.5)
    assert (t_clk, t_release, t_sae) == pytest.approx((0.5, 1.5, 3.5))


def test_sae_that_never_rises_fails():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        mb.read_timing(t, [0, 1.5, 1.5], [0, 0, 1.5], [0, 0, 0], 1.5)


# --- bitline charge --------------------------------------------------------------------------

def test_sink_charge_after_its_edge():
    t = mb.SINK_START_S + 1e-9
    assert mb.sink_charge(t) == pytest.approx(mb.SINK_A * (1e-9 - mb.SINK_EDGE_S / 2))
    assert mb.sink_charge(mb.SINK_START_S / 2) == 0.0


def test_bitline_curve_of_a_known_capacitor():
    c = 25e-15
    t = [mb.SINK_START_S + k * 10e-12 for k in range(1, 150)]
    v = [1.5 - mb.sink_charge(tk) / c for tk in t]
    t, v = [0.0, mb.SINK_START_S] + t, [1.5, 1.5] + v
    line = mb.bitline_curve(t, v)
    assert line.capacitance(1.5, 1.0) == pytest.approx(c, rel=1e-3)
