# ==============================================================================================
# test_bench_times.py  run wall times from folder times
# ==============================================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "scripts"))
import bench_times as bt  # noqa: E402


def run(root, bench, name, start, end):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    for file, when in (("run.sp", start), ("run.log", end)):
        (folder / file).write_text("x")
        os.utime(folder / file, (when, when))


def test_known_minutes_and_order(tmp_path):
    run(tmp_path, "macro", "tt", 1000, 1000 + 600)
    run(tmp_path, "macro", "ss_cold", 1000, 1000 + 900)
    run(tmp_path, "write", "tt", 2000, 2000 + 60)
    lines = bt.table(tmp_path)
    assert lines[1].split() == ["spec/macro", "2", "25.0", "15.0"]
    assert lines[2].split() == ["spec/write", "1", "1.0", "1.0"]
    assert lines[-1].split()[-1] == "26.0"


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        bt.table(tmp_path)
