# ==============================================================================================
# test_rbs_model.py  bitline and bit-error model
# ==============================================================================================
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
import rbs_model as m  # noqa: E402

VDD = 1.5
C_LINE = 20e-15


def flat_cell(current):
    """Cell table: `current` whenever C1 is at VDD, nothing with C1 at 0."""
    v_bl = [0.0, VDD]
    return m.CellTable(v_bl, [0.0, VDD], [[0.0, 0.0], [current, current]])


def linear_line():
    return m.Bitline([0.0, C_LINE * VDD], [VDD, 0.0])


def read(cell, c1_t, c1_v, t_sae, leak_bl=0.0, leak_blb=0.0):
    v_bl, v_blb = m.develop(cell, flat_cell(0.0), linear_line(), c1_t, c1_v, 0.0, t_sae,
                            leak_bl, leak_blb, step=2e-12)
    return v_blb - v_bl


# --- bitline equations -----------------------------------------------------------------------

def test_constant_current_gives_i_t_over_c():
    dv = read(flat_cell(10e-6), [0.0, 2e-9], [VDD, VDD], 1e-9)
    assert dv == pytest.approx(0.5, abs=1e-6)


def test_c1_opening_halfway_halves_the_differential():
    dv = read(flat_cell(10e-6), [0.0, 0.5e-9, 0.501e-9, 2e-9], [0.0, 0.0, VDD, VDD], 1e-9)
    assert dv == pytest.approx(0.25, abs=2e-3)


def test_leakage_of_fifteen_cells_takes_from_the_differential():
    clean = read(flat_cell(10e-6), [0.0, 2e-9], [VDD, VDD], 1e-9)
    leaky = read(flat_cell(10e-6), [0.0, 2e-9], [VDD, VDD], 1e-9, leak_blb=1e-9)
    assert clean - leaky == pytest.approx(15 * 1e-9 * 1e-9 / C_LINE, rel=1e-3)


def test_leakage_into_bl_takes_from_the_differential():
    clean = read(flat_cell(10e-6), [0.0, 2e-9], [VDD, VDD], 1e-9)
    leaky = read(flat_cell(10e-6), [0.0, 2e-9], [VDD, VDD], 1e-9, leak_bl=2e-9)
    assert clean - leaky == pytest.approx(15 * 2e-9 * 1e-9 / C_LINE, rel=1e-3)


def test_sae_before_release_fails():
    with pytest.raises(ValueError):
        m.develop(flat_cell(1e-6), flat_cell(0.0), linear_line(), [0, 1e-9], [VDD, VDD],
                  1e-9, 0.5e-9, 0.0, 0.0)


def test_line_capacitance_of_a_linear_curve():
    assert linear_line().capacitance(VDD, 0.5) == pytest.approx(C_LINE, rel=1e-9)


# --- coupling --------------------------------------------------------------------------------

def test_falling_neighbour_beside_blb_takes_from_the_differential():
    assert m.coupling([(0.0, 2e-15, -0.5)], C_LINE) == pytest.approx(-0.05)


def test_falling_neighbour_beside_bl_adds_to_the_differential():
    assert m.coupling([(2e-15, 0.0, -0.5)], C_LINE) == pytest.approx(0.05)


def test_symmetric_neighbour_adds_nothing():
    assert m.coupling([(4e-15, 4e-15, 0.3)], C_LINE) == pytest.approx(0.0)


# --- error rates -----------------------------------------------------------------------------

def test_normal_tail_known_values():
    assert math.exp(m.log_q(1.0)) == pytest.approx(0.158655, rel=1e-5)
    assert m.log_q(7.034) / math.log(10) == pytest.approx(-12.0, abs=0.01)


def test_normal_tail_is_continuous_where_the_formula_changes():
    assert m.log_q(29.9999) == pytest.approx(m.log_q(30.0001), abs=0.01)
    assert m.log_q(100) < m.log_q(50) < m.log_q(30)


def test_q_inverse_of_1e_minus_12():
    assert m.q_inverse(1e-12) == pytest.approx(7.034, abs=1e-3)


def test_q_inverse_rejects_a_probability_above_half():
    with pytest.raises(ValueError):
        m.q_inverse(0.7)


def test_word_and_macro_rates_scale_with_their_bits():
    rates = m.error_rates(4.7534 * 0.01, 0.01)
    assert rates["bit"] == pytest.approx(-6.0, abs=0.01)
    assert rates["word"] == pytest.approx(math.log10(16e-6), abs=0.01)
    assert rates["macro"] == pytest.approx(math.log10(256e-6), abs=0.01)


def test_larger_differential_gives_fewer_errors():
    assert m.error_rates(0.2, 0.012)["bit"] < m.error_rates(0.1, 0.012)["bit"]


def test_differential_needed_is_7_sigma_for_1e_minus_12():
    assert m.dv_needed(0.010) == pytest.approx(0.07034, rel=1e-3)


def test_zero_sigma_fails():
    with pytest.raises(ValueError):
        m.error_rates(0.1, 0.0)


# --- tables ----------------------------------------------------------------------------------

def test_cell_table_interpolates_between_c1_levels():
    cell = m.CellTable([0.0, VDD], [0.0, VDD], [[0.0, 0.0], [0.0, 20e-6]])
    assert cell(VDD, VDD / 2) == pytest.approx(10e-6)
    assert cell(VDD / 2, VDD / 2) == pytest.approx(5e-6)


def test_cell_table_with_a_short_row_fails():
    with pytest.raises(ValueError):
        m.CellTable([0.0, VDD], [0.0, VDD], [[0.0], [1e-6, 2e-6]])


def test_bitline_that_rises_with_charge_taken_fails():
    with pytest.raises(ValueError):
        m.Bitline([0.0, 1e-15, 2e-15], [1.5, 1.4, 1.45])


# --- latch nodes behind the pass devices -----------------------------------------------------

def latch_read(tau, current=10e-6, t_sae=1e-9):
    return m.develop(flat_cell(current), flat_cell(0.0), linear_line(), [0.0, 2e-9], [VDD, VDD],
                     0.0, t_sae, 0.0, 0.0, step=2e-12, tau=tau)


def test_latch_node_lags_a_ramp_by_its_time_constant():
    # BL falls at I/C = 0.5 V/ns; an RC follower of a ramp lags by s * (t - tau (1 - e^-t/tau))
    tau, t = 100e-12, 1e-9
    v_bl, v_blb, v_sn, v_snb = latch_read(tau)
    slope = 10e-6 / C_LINE
    assert v_bl == pytest.approx(VDD - slope * t, abs=1e-6)
    assert v_sn == pytest.approx(VDD - slope * (t - tau * (1 - math.exp(-t / tau))), abs=1e-5)
    assert v_snb == pytest.approx(VDD, abs=1e-9)


def test_slower_pass_devices_hand_the_latch_less():
    fast = latch_read(50e-12)
    slow = latch_read(200e-12)
    assert (fast[3] - fast[2]) > (slow[3] - slow[2]) > 0


def test_latch_split_on_the_blb_side_has_the_other_sign():
    v_bl, v_blb, v_sn, v_snb = m.develop(flat_cell(0.0), flat_cell(10e-6), linear_line(),
                                         [0.0, 2e-9], [VDD, VDD], 0.0, 1e-9, 0.0, 0.0,
                                         step=2e-12, tau=100e-12)
    slope, t, tau = 10e-6 / C_LINE, 1e-9, 100e-12
    assert v_snb - v_sn == pytest.approx(-slope * (t - tau * (1 - math.exp(-t / tau))), abs=1e-5)


def test_non_positive_time_constant_fails():
    with pytest.raises(ValueError):
        latch_read(0.0)
