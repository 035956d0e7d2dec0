# ==============================================================================================
# test_pd_sweep_record.py  PD sweep record, known answers
# ==============================================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "scripts"))
import pd_sweep_record as rec  # noqa: E402

LIMITS = {"c1": 0.1, "vddp": 0.1, "wakeup": 30.0}
GOOD = ("pd_phase_ns=0.48, access_taken=1, rdy_at_access=1, interrupted_flipped_bits=16, "
        "word_errors=0, read_errors=0, access_errors=0, stray_word_lines=0, c1_pd_max_v={c1}, "
        "c1_pd_row=15, vddp_at_pd_fall_v=-0.004, run_minutes=3.2, ngspice_gb=3.4")


def rise_log(c1a=0.0002, c1b=0.0003):
    return "\n".join([
        f"pd_rise_write ss_cold pd_rise_phase=0.5n: {GOOD.format(c1=c1a)}",
        f"pd_rise_write ss_cold pd_rise_phase=-0.5n: {GOOD.format(c1=c1b)}",
        "Not a sign-off. Schematic of rbs_pwr; runs in build/x"])


def test_limits_from_the_configuration():
    assert rec.limit("c1") == pytest.approx(0.1)
    assert rec.limit("wakeup") == pytest.approx(30)


def test_parse_known_answer():
    runs = rec.parse(rise_log())
    assert set(runs) == {("pd_rise_write", "ss_cold", 0.5), ("pd_rise_write", "ss_cold", -0.5)}
    assert runs["pd_rise_write", "ss_cold", -0.5]["c1_pd_max_v"] == pytest.approx(0.0003)
    assert runs["pd_rise_write", "ss_cold", 0.5]["vddp_at_pd_fall_v"] == pytest.approx(-0.004)
    assert runs["pd_rise_write", "ss_cold", 0.5]["word_errors"] == 0


def test_failed_run_and_missing_run():
    log = rise_log() + ("\npd_rise_write ff_hot pd_rise_phase=0.5n: the post of bench "
                        "pd_rise_write exited with 1: boom; see x")
    rows = rec.table(rec.parse(log), "rise", ["pd_rise_write"], ["ss_cold", "ff_hot"],
                     [0.5, -0.5], LIMITS)
    result = {(r["corner"], r["phase_ns"]): (r["result"], r["reason"]) for r in rows}
    assert result["ss_cold", 0.5] == ("pass", "")
    assert result["ff_hot", 0.5][0] == "fail" and "boom" in result["ff_hot", 0.5][1]
    assert result["ff_hot", -0.5] == ("fail", "no result in the output")


def test_rise_judgement():
    f = dict(rec.parse(rise_log())["pd_rise_write", "ss_cold", 0.5])
    assert rec.judge_rise(f, LIMITS) == ([], "new")
    f.update(interrupted_flipped_bits=5, word_errors=1, c1_pd_max_v=0.25)
    why, word = rec.judge_rise(f, LIMITS)
    assert word == "mixed (5 of 16 bits flipped)"
    assert len(why) == 2 and "C1 0.250 V" in why[1]
    del f["stray_word_lines"]
    assert rec.judge_rise(f, LIMITS)[0] == ["stray_word_lines not printed"]


def test_fall_judgement():
    f = {"pd_fall_phase_ns": 2.5, "wakeup_errors": 0, "wakeup_ns": 24.0, "c1_pd_max_v": 0.0,
         "vddp_at_pd_fall_v": 0.0}
    assert rec.judge_fall(f, LIMITS) == ([], "")
    f["wakeup_ns"] = 31.0
    assert rec.judge_fall(f, LIMITS)[0] == ["wake-up 31.00 ns"]
    del f["wakeup_ns"]
    assert rec.judge_fall(f, LIMITS)[0] == ["wakeup_ns not printed"]
    f["wakeup_errors"] = 2
    assert rec.judge_fall(f, LIMITS)[0] == ["2 words read wrong or missing"]


def test_worst_in_both_orders():
    a = {"phase_ns": 1.0, "wakeup_ns": 21.0}
    b = {"phase_ns": 2.0, "wakeup_ns": 25.0}
    assert rec.worst([a, b], "wakeup_ns") is b
    assert rec.worst([b, a], "wakeup_ns") is b
    assert rec.worst([{"phase_ns": 1.0}], "wakeup_ns") is None
    rows = rec.table(rec.parse(rise_log(0.0002, 0.03)), "rise", ["pd_rise_write"], ["ss_cold"],
                     [0.5, -0.5], LIMITS)
    assert rec.worst(rows, "c1_pd_max_v")["phase_ns"] == -0.5
    rows = rec.table(rec.parse(rise_log(0.03, 0.0002)), "rise", ["pd_rise_write"], ["ss_cold"],
                     [0.5, -0.5], LIMITS)
    assert rec.worst(rows, "c1_pd_max_v")["phase_ns"] == 0.5


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        rec.parse("pd_rise_write ss_cold pd_rise_phase=0.5: x=1")
    with pytest.raises(ValueError):
        rec.parse(rise_log() + "\n" + rise_log().splitlines()[0])
    with pytest.raises(ValueError):
        rec.table(rec.parse(rise_log()), "rise", ["pd_rise_write"], ["ss_cold"], [0.5],
                  LIMITS)


HEAD = "date: 2026-12-25 16:00 UTC\ncommit: abc1234\ncommand: signoff sim x --corner {c}\n"


def test_record_written(tmp_path):
    logs = []
    for k, line in enumerate(rise_log().splitlines()[:2]):
        logs.append(tmp_path / f"run{k}.log")
        logs[-1].write_text(HEAD.format(c="ss_cold") + line + "\n")
    logs.append(tmp_path / "absent.log")
    status = rec.main([str(tmp_path / "rec")] + [str(p) for p in logs] +
                      ["--sweep", "rise", "--benches", "pd_rise_write",
                       "--corners", "ss_cold,ff_hot", "--phases=-0.5n,0.5n,1.5n",
                       "--target", "make x"])
    assert status == 1
    text = (tmp_path / "rec" / "README.md").read_text()
    assert "| pd_rise_write | ss_cold | 1.5 | no result in the output |" in text
    assert "| pd_rise_write | ff_hot | 0.5 | no result in the output |" in text
    assert "| commits | abc1234 (2 runs) |" in text
    assert "6, 4 failed, 1 without a log" in text
    lines = (tmp_path / "rec" / "runs.csv").read_text().splitlines()
    assert len(lines) == 8 and lines[0].startswith("# ")
    assert lines[2].endswith(",pass,,2026-12-25 16:00 UTC,abc1234,signoff sim x --corner ss_cold")
    assert "| `signoff sim` commands | 1 |" in text


def test_log_without_header_fails(tmp_path):
    log = tmp_path / "rise_ss_cold.log"
    log.write_text(rise_log())
    with pytest.raises(ValueError):
        rec.main([str(tmp_path / "rec"), str(log), "--sweep", "rise", "--benches",
                  "pd_rise_write", "--corners", "ss_cold", "--phases=-0.5n,0.5n",
                  "--target", "make x"])


def test_rerun_replaces_a_run_without_figures():
    killed = "pd_rise_write ss_cold pd_rise_phase=0.5n: ngspice: exit code -9; see run.log"
    runs = rec.parse(killed)
    runs = rec.parse(rise_log(0.0005), runs)
    assert runs["pd_rise_write", "ss_cold", 0.5]["c1_pd_max_v"] == pytest.approx(0.0005)


def test_rerun_never_replaces_a_run_with_figures():
    runs = rec.parse(rise_log())
    with pytest.raises(ValueError):
        rec.parse("pd_rise_write ss_cold pd_rise_phase=0.5n: ngspice: exit code -9", runs)
