# ==============================================================================================
# test_sa_offset_post.py  known answers for the offset bisection
# ==============================================================================================
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bisect(tmp_path, offset_mv):
    """The bench's .control block run on a comparator of known offset; its printed figures."""
    bench = open(os.path.join(ROOT, "bench/sa_offset.sp")).read()
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", bench)[0]
    known = open(os.path.join(ROOT, "tests/cases/sa_offset_known.sp")).read()
    known = known.replace(".param offset = 7.3m", f".param offset = {offset_mv}m")
    (tmp_path / "known.sp").write_text(known + control + "\n.end\n")
    run = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("offset_mv", [7.3, -41.3])
def test_known_offset_and_sign(tmp_path, offset_mv):
    figures = bisect(tmp_path, offset_mv)
    assert float(figures["offset_mv"]) == pytest.approx(offset_mv, abs=0.2)
    assert float(figures["offset_latch_mv"]) == pytest.approx(0.8 * offset_mv, abs=0.2)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("offset_mv", [150, -150])
def test_offset_beyond_the_range_prints_nothing(tmp_path, offset_mv):
    assert "offset_mv" not in bisect(tmp_path, offset_mv)
