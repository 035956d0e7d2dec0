# ==============================================================================================
# test_energy_post.py  known answer of the energy integration
# ==============================================================================================
import os
import shutil
import subprocess

import pytest

import energy_post as ep
from waveforms import read_wrdata

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_capacitor_charged_once(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(os.path.join(CASES, "energy_known.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "energy_known.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    w = read_wrdata(str(tmp_path / "known.txt"), need=["time", "s", "i(vs)"])
    e = ep.supply_energy(w["time"], w["s"], w["i(vs)"], 0.5e-9, 19e-9)
    assert e == pytest.approx(1e-12 * 1.5 ** 2, rel=0.02)      # C V^2, not C V^2 / 2


def test_window_and_sign():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [1.0] * 4
    i_src = [-2.0] * 4          # a source delivering 2 A reads -2 in ngspice
    assert ep.supply_energy(t, v, i_src, 0.0, 3.0) == pytest.approx(6.0)
    assert ep.supply_energy(t, v, i_src, 1.0, 2.0) == pytest.approx(2.0)
    assert ep.supply_energy(t, v, [2.0] * 4, 0.0, 3.0) == pytest.approx(-6.0)
    with pytest.raises(ValueError):
        ep.supply_energy(t, v, i_src, 0.0, 4.0)
