# Bench runner tests
import importlib.util
from pathlib import Path

import pytest

from aeglay import kit
from aeglay.analysis import relaxation
from conftest import ROOT, progress

SPEC = importlib.util.spec_from_file_location("run_bench", ROOT / "scripts" / "run_bench.py")
run_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_bench)

WANTED = ["freq_mhz", "swing_v"]
GOOD_LOG = "Circuit: relaxation core\nfreq_mhz = 9.700000e+00\nswing_v = 4.125000e-01\n"


# Figures of a run log

def test_every_figure_is_read():
    progress("log with both figures")
    assert run_bench.read_figures(GOOD_LOG, WANTED) == {"freq_mhz": 9.7, "swing_v": 0.4125}


def test_missing_figure_fails():
    progress("log without swing_v")
    with pytest.raises(run_bench.BenchError, match="swing_v"):
        run_bench.read_figures("freq_mhz = 9.7\n", WANTED)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut vdd vss iref relaxation_core",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-20: trouble with node e1",
    "meas tran first when difference=0 rise=3 failed!",
])
def test_failure_line_fails(line):
    progress(f"log holding '{line[:40]}'")
    with pytest.raises(run_bench.BenchError, match="the run reports"):
        run_bench.read_figures(GOOD_LOG + line + "\n", WANTED)


@pytest.mark.parametrize("garbled", ["1.2.3e", "9.7e", "9.7e+00x", "9.7 MHz"])
def test_garbled_figure_is_not_read(garbled):
    progress(f"log with freq_mhz = {garbled}")
    log = f"freq_mhz = {garbled}\nswing_v = 0.4125\n"
    with pytest.raises(run_bench.BenchError, match="freq_mhz"):
        run_bench.read_figures(log, WANTED)


def test_figure_named_error_is_read():
    progress("figure whose name begins with error")
    assert run_bench.read_figures("error_pp = 1.5\n", ["error_pp"]) == {"error_pp": 1.5}


def test_figure_printed_twice_fails():
    progress("log with freq_mhz twice")
    with pytest.raises(run_bench.BenchError, match="twice"):
        run_bench.read_figures(GOOD_LOG + "freq_mhz = 9.8\n", WANTED)


def test_convergence_notes_pass():
    progress("log with a singular matrix warning and gmin stepping")
    notes = "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
    assert run_bench.read_figures(notes + GOOD_LOG, WANTED)["freq_mhz"] == 9.7


# Run header

def test_slow_header():
    progress("header at the slow corner with the core netlist")
    lines = run_bench.header(relaxation.corner("slow"), -40, {"iref": "5e-06"}, Path("relaxation_core.spice"))
    assert lines == [
        ".lib cornerMOShv.lib mos_ss",
        ".lib cornerHBT.lib hbt_wcs",
        ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_wcs",
        ".temp -40",
        ".param vdd=2.25",
        ".param iref=5e-06",
        ".include relaxation_core.spice",
    ]


def test_fast_header():
    progress("header at the fast corner without a netlist")
    text = "\n".join(run_bench.header(relaxation.corner("fast"), 85, {}, None))
    for section in ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", ".param vdd=2.75", ".temp 85"):
        assert section in text
    assert "wcs" not in text and "mos_ss" not in text and ".include" not in text


# Run folder

def deck(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_prepared_folder(tmp_path):
    progress("run folder at the tt corner")
    netlist = tmp_path / "relaxation_core.spice"
    netlist.write_text(".subckt relaxation_core VDD VSS IREF\n.ends relaxation_core\n")
    bench = deck(tmp_path, "Relaxation core oscillation\n* body\n.end\n")
    point_corner = relaxation.corner("tt")
    folder = tmp_path / "tt_27"
    run_bench.prepare(folder, bench, point_corner, 27, {"iref": "5e-06"}, netlist)

    # Check the kit's OSDI loads and the single thread
    init = (folder / ".spiceinit").read_text()
    osdi = [line for line in kit.spiceinit().read_text().splitlines() if line.startswith("osdi")]
    assert osdi and all(line in init.splitlines() for line in osdi)
    assert init.rstrip().splitlines()[-1] == "set num_threads=1"

    # Check the title, header and body order
    lines = (folder / "run.sp").read_text().splitlines()
    header = run_bench.header(point_corner, 27, {"iref": "5e-06"}, netlist)
    assert lines == ["Relaxation core oscillation"] + header + ["* body", ".end"]
    assert (folder / "relaxation_core.spice").read_text() == netlist.read_text()


def test_deck_without_title_fails(tmp_path):
    progress("deck whose first line is empty")
    bench = deck(tmp_path, "\n* body\n.end\n")
    with pytest.raises(run_bench.BenchError, match="no title line"):
        run_bench.prepare(tmp_path / "run", bench, relaxation.corner("tt"), 27, {}, None)
    assert not (tmp_path / "run").exists()


# Command line values

def test_assignment_without_value_fails():
    progress("size list with a bare name")
    with pytest.raises(run_bench.BenchError, match="size 'b'"):
        run_bench.parse_assignments(["a=1", "b"], "size")


@pytest.mark.parametrize("items,message", [(["=1"], "not NAME=VALUE"), (["a="], "not NAME=VALUE"),
                                           (["a=1", "a=2"], "twice")])
def test_bad_assignments_fail(items, message):
    progress(f"parameters {items}")
    with pytest.raises(run_bench.BenchError, match=message):
        run_bench.parse_assignments(items, "parameter")


@pytest.mark.parametrize("item,message", [("nosuch=1", "no field nosuch"), ("tail_units=five", "not a whole number")])
def test_bad_size_on_the_command_line_fails(tmp_path, item, message):
    progress(f"--size {item}")
    with pytest.raises(run_bench.BenchError, match=message):
        run_bench.main([str(ROOT / "benches" / "core_oscillation.sp"), "--figures", "freq_mhz", "--core",
                        "--size", item, "--output", str(tmp_path)])


def test_no_figure_named_fails(tmp_path):
    progress("--figures with no name")
    with pytest.raises(run_bench.BenchError, match="no figure"):
        run_bench.main([str(ROOT / "benches" / "core_oscillation.sp"), "--figures", ",", "--output", str(tmp_path)])


def test_append_to_absent_or_other_table_fails(tmp_path):
    arguments = [str(ROOT / "benches" / "core_oscillation.sp"), "--figures", "freq_mhz", "--corners", "tt",
                 "--temps", "27", "--output", str(tmp_path / "runs"), "--append", "--csv"]
    progress("append to a table that does not exist")
    with pytest.raises(run_bench.BenchError, match="no table"):
        run_bench.main(arguments + [str(tmp_path / "absent.csv")])
    progress("append to a table with other columns")
    other = tmp_path / "other.csv"
    other.write_text("# Written by hand\ncorner,temp,vdd,swing_v\ntt,27,2.5,0.4\n")
    with pytest.raises(run_bench.BenchError, match="other columns"):
        run_bench.main(arguments + [str(other)])
    assert not (tmp_path / "runs").exists()
