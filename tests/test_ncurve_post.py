# ==============================================================================================
# test_ncurve_post.py  known answers of the N-curve figures
# ==============================================================================================
import math

import pytest

import ncurve_post as nc

A, B, C, K = 0.1, 0.8, 1.8, 1e-3


# a cubic I = k (V - a)(V - b)(V - c) has its zero crossings at A, B and C
def cubic(step=0.001, k=K, a=A, b=B, c=C):
    v = [i * step for i in range(int(1.9 / step) + 1)]
    return v, [k * (x - a) * (x - b) * (x - c) for x in v]


def extrema(k=K, a=A, b=B, c=C):
    """Stationary points of the cubic: the SINM peak (between A and B) and WTI dip (B to C)."""
    p, q = -2 * (a + b + c) / 3, (a * b + b * c + c * a) / 3
    r = math.sqrt(p * p / 4 - q)
    f = lambda x: k * (x - a) * (x - b) * (x - c)  # noqa: E731
    return f(-p / 2 - r), f(-p / 2 + r)


def test_known_cubic():
    m = nc.ncurve_metrics(*cubic())
    peak, dip = extrema()
    assert m["svnm"] == pytest.approx(B - A, abs=1e-4)
    assert m["wtv"] == pytest.approx(C - B, abs=1e-4)
    assert m["sinm"] == pytest.approx(peak, rel=1e-3)
    assert m["wti"] == pytest.approx(dip, rel=1e-3)
    assert m["wti"] < 0 < m["sinm"]


def test_half_scale_is_seen():
    """A factor of 2 in the current shows in SINM and WTI, not in the voltages."""
    m1 = nc.ncurve_metrics(*cubic())
    m2 = nc.ncurve_metrics(*cubic(k=2 * K))
    assert m2["sinm"] == pytest.approx(2 * m1["sinm"], rel=1e-3)
    assert m2["svnm"] == pytest.approx(m1["svnm"], abs=1e-4)


def test_swapped_sign_fails():
    v, i = cubic()
    with pytest.raises(ValueError):
        nc.ncurve_metrics(v, [-x for x in i])


def test_worst_in_both_orders():
    strong = nc.ncurve_metrics(*cubic())
    weak = nc.ncurve_metrics(*cubic(b=0.5))
    for pair in ([strong, weak], [weak, strong]):
        w = nc.worst(pair)
        assert w["svnm"] == pytest.approx(0.4, abs=1e-4)
        assert w["wtv"] == pytest.approx(1.0, abs=1e-4)


def test_garbled_and_missing_input(tmp_path):
    bad = tmp_path / "nc.txt"
    bad.write_text("0.0 1e-6 3\n")
    with pytest.raises(ValueError):
        nc.read_curve(str(bad))
    bad.write_text("0.0 nan\n0.1 1\n0.2 2\n")
    with pytest.raises(ValueError):
        nc.read_curve(str(bad))
    with pytest.raises(OSError):
        nc.read_curve(str(tmp_path / "absent.txt"))


def test_main_reads_four_curves(tmp_path, capsys):
    for half in "ab":
        for mode, b in (("boost", 0.8), ("plain", 0.5)):
            v, i = cubic(b=b)
            (tmp_path / f"nc_{half}_{mode}.txt").write_text(
                "".join(f"{x} {y}\n" for x, y in zip(v, i)))
    nc.main(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["svnm_mv"]) == pytest.approx(700, abs=0.2)
    assert float(out["svnm_unboosted_mv"]) == pytest.approx(400, abs=0.2)
    assert float(out["svnm_ratio"]) == pytest.approx(1.75, abs=1e-3)
