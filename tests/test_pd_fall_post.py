# ==============================================================================================
# test_pd_fall_post.py  PD fall phase, known answers
# ==============================================================================================
import pytest

from synthetic import step

import pd_fall_post as pf

VDD = 1.5
NS = 1e-9
DT = 20e-12


def waves(t_fall):
    t = [k * DT for k in range(int(60 * NS / DT))]
    return {"time": t, "vdd": [VDD] * len(t),
            "clk": [VDD if (x % (10 * NS)) < 5 * NS and x >= 10 * NS - DT / 2 else 0.0
                    for x in t],
            "pd": [step(x, 12 * NS, 0, VDD) if x < 25 * NS else step(x, t_fall, VDD, 0)
                   for x in t]}


def test_phase_known_answer():
    # the clock edge before the fall is at 30 ns (50 % a half sample early)
    assert pf.fall_phase(waves(33.5 * NS)) == pytest.approx(3.5, abs=0.02)
    assert pf.fall_phase(waves(39.5 * NS)) == pytest.approx(9.5, abs=0.02)
    assert pf.fall_phase(waves(40.5 * NS)) == pytest.approx(0.5, abs=0.02)


def test_pd_never_falls_fails():
    w = waves(33.5 * NS)
    w["pd"] = [step(x, 12 * NS, 0, VDD) for x in w["time"]]
    with pytest.raises(ValueError):
        pf.fall_phase(w)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pf.main(str(tmp_path), "tests/cases/pd_fall_accesses.csv")
