# ==============================================================================================
# test_seq_liberty_energy.py  Liberty energy estimate, known answers
# ==============================================================================================
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_stim  # noqa: E402
import seq_liberty_energy as sle  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN_LIB = CASES / "seq_energy_known.lib"

# a dump of the shape Icarus writes: CLK and n1 inside dut, a bus the reader skips
KNOWN_VCD = """\
$date
	known answer of the VCD reader
$end
$timescale
	1ps
$end
$scope module tb $end
$var reg 1 ! CLK $end
$scope module dut $end
$var wire 1 " CLK $end
$var wire 1 # n1 $end
$var wire 4 $ bus $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
#0
$dumpvars
x"
0#
bxxxx $
$end
#1000
1"
b0001 $
#1500
1#
0#
#2000
0"
1#
#3000
1"
0#
"""
ACCESSES = CASES / "energy_accesses.csv"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def known_lib():
    cells = ["drv", "sink", "two"]
    return sle.read_liberty(sle.read_cells_text(KNOWN_LIB, cells), cells)


def netlist():
    """IN -> drv -> n1 -> sink (10 fF); P, Q -> two -> OUT."""
    return {"ports": [("IN", "input"), ("P", "input"), ("Q", "input"), ("OUT", "output")],
            "cells": {"x0": ("drv", {"A": "IN", "X": "n1"}),
                      "x1": ("sink", {"A": "n1"}),
                      "x2": ("two", {"A": "P", "B": "Q", "X": "OUT"})}}


def quiet(**moves):
    tog = {"IN": [], "P": [], "Q": [], "OUT": [], "n1": []}
    tog.update(moves)
    return tog


# --- known answers ----------------------------------------------------------------------------

def test_net_of_known_capacitance():
    """n1 carries 10 fF and toggles ten times (five rises): 10 x C V^2 / 2 of switching, and the
    sink's own 5 x 2 fJ + 5 x 5 fJ."""
    edges = [(float(t), "rise" if t % 2 == 0 else "fall") for t in range(10)]
    tog = quiet(IN=edges, n1=edges)
    e = sle.estimate(netlist(), known_lib(), tog, [(0.0, 10.0)], v_bench=1.8)
    assert e["switching_pj"] == pytest.approx(10 * 0.5 * 0.010 * 1.8 ** 2)
    assert e["internal_pj"] == pytest.approx(5 * 0.002 + 5 * 0.005)
    assert e["toggles"] == {"IN": 10, "n1": 10}

    scaled = sle.estimate(netlist(), known_lib(), tog, [(0.0, 10.0)], v_bench=1.5)
    assert scaled["switching_pj"] == pytest.approx(0.162 * (1.5 / 1.8) ** 2)
    assert scaled["internal_pj"] == pytest.approx(0.035 * (1.5 / 1.8) ** 2)

    # only the toggles inside the windows count
    half = sle.estimate(netlist(), known_lib(), tog, [(0.0, 5.0)], v_bench=1.8)
    assert half["switching_pj"] == pytest.approx(0.081)


def test_edge_of_input_energy():
    one_rise = sle.estimate(netlist(), known_lib(), quiet(IN=[(1.0, "rise")], n1=[(1.0, "rise")]),
                            [(0.0, 10.0)], v_bench=1.8)
    one_fall = sle.estimate(netlist(), known_lib(), quiet(IN=[(1.0, "fall")], n1=[(1.0, "fall")]),
                            [(0.0, 10.0)], v_bench=1.8)
    assert one_rise["internal_pj"] == pytest.approx(0.002)
    assert one_fall["internal_pj"] == pytest.approx(0.005)


def test_arc_of_the_input_that_moved():
    """OUT moves with P (1 fJ) or with Q (3 fJ): each order gives its own arc; both, the mean."""
    lib, window = known_lib(), [(0.0, 10.0)]
    by_p = sle.estimate(netlist(), lib, quiet(P=[(2.0, "rise")], OUT=[(2.0, "rise")]), window)
    by_q = sle.estimate(netlist(), lib, quiet(Q=[(2.0, "rise")], OUT=[(2.0, "rise")]), window)
    both = sle.estimate(netlist(), lib, quiet(P=[(2.0, "rise")], Q=[(2.0, "rise")],
                                              OUT=[(2.0, "rise")]), window, v_bench=1.8)
    scale = (1.5 / 1.8) ** 2
    assert by_p["internal_pj"] == pytest.approx(0.001 * scale)
    assert by_q["internal_pj"] == pytest.approx(0.003 * scale)
    assert both["internal_pj"] == pytest.approx(0.002)


def test_leakage_over_the_windows():
    e = sle.estimate(netlist(), known_lib(), quiet(), [(0.0, 10.0), (20.0, 30.0)])
    assert e["leakage_pj"] == pytest.approx(100e-9 * 20e-9 * 1e12)


def test_table_lookup():
    tab = {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[0.0, 2.0], [10.0, 12.0]]}
    assert sle.lookup(tab, 0.5, 1.0) == pytest.approx(6.0)
    assert sle.lookup(tab, 2.0, 0.0) == pytest.approx(20.0)
    assert sle.lookup({"index_1": [1.0, 3.0], "index_2": None, "values": [[4.0, 8.0]]},
                      2.0) == pytest.approx(6.0)


def test_vcd_settled_toggles():
    changes = sle.read_vcd(KNOWN_VCD)
    assert set(changes) == {"CLK", "n1"}
    tog = sle.toggles(changes)
    assert tog["CLK"] == [(2.0, "fall"), (3.0, "rise")]
    assert tog["n1"] == [(2.0, "rise"), (3.0, "fall")]


def test_stimulus_follows_the_bench_generator():
    """The pins move exactly as scripts/gen_stim.py moves them in the energy bench."""
    waves, _, _ = gen_stim.pin_waves(gen_stim.energy_cycles()[0])
    expected = {(t, pin, level) for pin, steps in waves.items() for t, level in steps}
    assert set(sle.pin_steps(sle.read_accesses(ACCESSES))) == expected
    reads = sle.read_windows(sle.read_accesses(ACCESSES))
    assert reads == [(t, t + 10.0) for t in (50.0, 60.0, 70.0, 80.0, 90.0, 100.0)]


# --- the kit's cells in Icarus ----------------------------------------------------------------

def one_latch(path):
    """rbs_seq's ports around one kit latch: AR0 follows A0 while CLK is low."""
    bit, ports = iter(range(2, 200)), {}
    for name, width, direction in [("CLK", 1, "input"), ("RSTB", 1, "input"),
                                   ("PRE", 1, "input"), ("CE", 1, "input"), ("WE", 1, "input"),
                                   ("A", 4, "input"), ("D", 16, "input"), ("BM", 16, "input"),
                                   ("AR", 4, "output"), ("DR", 16, "output"),
                                   ("BMR", 16, "output"), ("RD", 1, "output"),
                                   ("WR", 1, "output"), ("RDY", 1, "output")]:
        ports[name] = {"direction": direction, "bits": [next(bit) for _ in range(width)]}
    b = {name: info["bits"] for name, info in ports.items()}
    cell = {"type": "sky130_fd_sc_hd__dlrtn_1",
            "connections": {"D": [b["A"][0]], "GATE_N": b["CLK"], "RESET_B": b["RSTB"],
                            "Q": [b["AR"][0]]}}
    path.write_text(json.dumps({"modules": {"rbs_seq": {"ports": ports, "cells": {"l": cell}}}}))
    return path


def test_kit_latch_in_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed for this test"
    net = sle.read_netlist(one_latch(tmp_path / "one.json"))
    accesses = sle.read_accesses(ACCESSES)
    vcd = sle.simulate(net, accesses, tmp_path / "work")
    tog = sle.toggles(sle.read_vcd(vcd.read_text()))
    lib = sle.read_liberty(sle.read_cells_text(KIT_LIB, ["sky130_fd_sc_hd__dlrtn_1"]),
                           ["sky130_fd_sc_hd__dlrtn_1"])
    e = sle.estimate(net, lib, tog, sle.read_windows(accesses))
    # six read cycles: CLK twice each; A0 moves for five of them and AR0 follows at CLK falling
    assert e["toggles"]["CLK"] == 12
    assert e["toggles"]["A0"] == 5
    assert e["toggles"]["AR0"] == 5
    assert e["total_pj"] > 0


# --- missing and garbled inputs ---------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        sle.read_cells_text(tmp_path / "none.lib", ["drv"])
    with pytest.raises(OSError):
        sle.read_netlist(tmp_path / "none.json")
    with pytest.raises(OSError):
        sle.read_accesses(tmp_path / "none.csv")
    run = subprocess.run([sys.executable, str(ROOT / "scripts/seq_liberty_energy.py"),
                          str(tmp_path / "none.json"), str(KNOWN_LIB), str(ACCESSES)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "seq_liberty_energy" in run.stderr


def test_garbled_liberty_fails():
    text = KNOWN_LIB.read_text()
    with pytest.raises(ValueError):
        sle.read_liberty(text, ["drv", "nand"])
    with pytest.raises(ValueError):
        sle.read_liberty(text.replace('"0.0020000000, 0.0020000000"', '"0.0020000000"'),
                         ["sink"])
    with pytest.raises(ValueError):
        sle.read_liberty(text.replace('"1ns"', '"1ps"'), ["drv"])
    with pytest.raises(ValueError):
        sle.read_liberty(text.replace("capacitance : 0.0100000000;", ""), ["sink"])
    with pytest.raises(ValueError):
        sle.read_liberty(text[:len(text) // 2], ["drv"])


def test_garbled_vcd_fails():
    text = KNOWN_VCD
    with pytest.raises(ValueError):
        sle.read_vcd(text.replace("#2000", "2000"))
    with pytest.raises(ValueError):
        sle.read_vcd(text.replace("1ps", "3ps"))
    with pytest.raises(ValueError):
        sle.read_vcd(text.replace("$enddefinitions", "$comment"))
    with pytest.raises(ValueError):
        sle.read_vcd(text, scope="other")


def test_garbled_accesses_fail(tmp_path):
    rows = ACCESSES.read_text()
    for bad in (rows.replace("R,50.0", "R,55.0"), rows.replace("R,50.0,0,5555", "R,50.0,0,"),
                rows.replace("R,50.0", "Q,50.0"), "op,clk_ns,addr,word,mask\n"):
        path = tmp_path / "bad.csv"
        path.write_text(bad)
        with pytest.raises(ValueError):
            sle.read_accesses(path)


def test_inconsistent_records_fail():
    lib, window = known_lib(), [(0.0, 10.0)]
    with pytest.raises(ValueError):                     # an output with no input moving
        sle.estimate(netlist(), lib, quiet(OUT=[(2.0, "rise")]), window)
    with pytest.raises(ValueError):                     # a net missing from the record
        tog = quiet()
        del tog["n1"]
        sle.estimate(netlist(), lib, tog, window)
    other = netlist()
    other["cells"]["x3"] = ("nand", {"A": "IN"})
    with pytest.raises(ValueError):                     # a cell the Liberty lacks
        sle.estimate(other, lib, quiet(), window)
