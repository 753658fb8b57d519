# Signoff run folders read for reports and views
import hashlib
import json
import os
import subprocess
from datetime import datetime, timezone

import pytest

from aeglay import reports
from aeglay.extract import resimulate
from aeglay.reports import ReportError, Value
from conftest import ROOT, progress

HEADER = "row,where,value,unit,netlist\n"
GOOD = (HEADER + "frequency,tt temp=27,9.6707,MHz,layout\n"
        "duty_mismatch,\"tt, 3sigma of 30 samples\",-0.99,pp,layout\n")
REPORT = {"version": "1", "name": "relaxation_clock", "verdict": "PASS", "figures": {}, "checks": {}, "inputs": {}}
TRACKED = "signoff/relaxation_clock.toml"

# Two corners, a row at three temperatures, one at every corner, one of samples and one of the layout
SMALL = {"corner": [{"name": "tt"}, {"name": "slow"}],
         "bench": [{"name": "oscillation"}],
         "spec": [{"name": "frequency", "figure": "oscillation.freq_mhz", "at": {"temp": [-40, 27, 85]}},
                  {"name": "supply_current", "figure": "oscillation.supply_ua"},
                  {"name": "duty_mismatch", "figure": "oscillation.duty_error_pp", "samples": 30,
                   "statistic": "3sigma"},
                  {"name": "area", "figure": "relaxation_clock.area_um2"}]}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def table_of(values):
    return HEADER + "".join(f"{row},\"{where}\",1.0,MHz,layout\n" for row, where in values)


def every_point(table):
    """Each row of a configuration at each of its points, as values.csv names them."""
    found = []
    for name, row in reports.rows(table).items():
        for point in reports.points(table, row) or ["the bounding box of relaxation_clock"]:
            found.append((name, f"{point}, 3sigma of 30 samples" if row.get("samples") else point))
    return found


# values.csv

def test_values_are_read(tmp_path):
    progress("a frequency and a duty_mismatch line")
    values = reports.read_values(write(tmp_path / "values.csv", GOOD))
    assert values == [Value("frequency", "tt temp=27", 9.6707, "MHz", "layout"),
                      Value("duty_mismatch", "tt, 3sigma of 30 samples", -0.99, "pp", "layout")]


@pytest.mark.parametrize("text, message", [
    (None, "there is no"),
    ("row,point,value,unit,netlist\nfrequency,tt temp=27,9.67,MHz,layout\n", "does not start with the columns"),
    (HEADER + "frequency,tt temp=27,9.67,MHz\n", "has 4 fields, not 5"),
    (HEADER + "frequency,tt temp=27,9.6.7,MHz,layout\n", "not a number"),
    (HEADER + "frequency,tt temp=27,inf,MHz,layout\n", "not a finite number"),
])
def test_bad_values_fail(tmp_path, text, message):
    progress(f"values.csv that fails with '{message}'")
    path = tmp_path / "values.csv"
    if text is not None:
        write(path, text)
    with pytest.raises(ReportError, match=message):
        reports.read_values(path)


# report.json

def test_report_is_read(tmp_path):
    progress("report.json with every key")
    assert reports.read_report(write(tmp_path / "report.json", json.dumps(REPORT)))["verdict"] == "PASS"


def test_report_without_a_key_fails(tmp_path):
    progress("report.json without inputs")
    report = {key: value for key, value in REPORT.items() if key != "inputs"}
    with pytest.raises(ReportError, match="lacks inputs"):
        reports.read_report(write(tmp_path / "report.json", json.dumps(report)))


# Points of a row

def test_points_of_each_kind_of_row():
    progress("a row at three temperatures, one at every corner, one of samples and one of the layout")
    rows = reports.rows(SMALL)
    assert reports.points(SMALL, rows["frequency"]) == ["tt temp=-40", "tt temp=27", "tt temp=85",
                                                        "slow temp=-40", "slow temp=27", "slow temp=85"]
    assert reports.points(SMALL, rows["supply_current"]) == ["tt", "slow"]
    assert reports.points(SMALL, rows["duty_mismatch"]) == ["tt"]
    assert reports.points(SMALL, rows["area"]) == []


def test_complete_table_passes(tmp_path):
    progress("every row of the small configuration at every point")
    values = reports.read_values(write(tmp_path / "values.csv", table_of(every_point(SMALL))))
    reports.complete(values, SMALL)


@pytest.mark.parametrize("name", ["supply_current", "area"])
def test_missing_row_fails(tmp_path, name):
    progress(f"the small configuration without its {name} row")
    points = [entry for entry in every_point(SMALL) if entry[0] != name]
    values = reports.read_values(write(tmp_path / "values.csv", table_of(points)))
    with pytest.raises(ReportError, match=f"lacks {name}$"):
        reports.complete(values, SMALL)


def test_missing_point_fails(tmp_path):
    progress("the small configuration without frequency at slow, 85 C")
    points = [entry for entry in every_point(SMALL) if entry != ("frequency", "slow temp=85")]
    values = reports.read_values(write(tmp_path / "values.csv", table_of(points)))
    with pytest.raises(ReportError, match="lacks frequency at slow temp=85$"):
        reports.complete(values, SMALL)


def test_included_rows_are_required(tmp_path):
    progress("signoff/relaxation_clock.toml with the limits file that it includes")
    table = reports.configuration()
    assert [corner["name"] for corner in table["corner"]] == ["tt", "slow", "fast"]
    assert {"frequency", "duty_mismatch", "hand_formula", "duty_anchor"} <= set(reports.rows(table))
    points = every_point(table)
    reports.complete(reports.read_values(write(tmp_path / "all.csv", table_of(points))), table)

    # The frequency row comes from the included limits file
    points = [entry for entry in points if entry[0] != "frequency"]
    with pytest.raises(ReportError, match="lacks frequency$"):
        reports.complete(reports.read_values(write(tmp_path / "some.csv", table_of(points))), table)


# Naming a run

def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def tracked_digest():
    text = subprocess.run(["git", "show", f"HEAD:{TRACKED}"], cwd=ROOT, capture_output=True, check=True).stdout
    return hashlib.sha256(text).hexdigest()


def write_run(folder, record, inputs):
    """A run folder with a small values.csv, a report.json of 2026-12-24 and a .commit record beside it."""
    write(folder / "spec" / "values.csv", table_of(every_point(SMALL)))
    report = write(folder / "report.json", json.dumps(REPORT | {"inputs": inputs}))
    written = datetime(2026, 12, 24, 12, tzinfo=timezone.utc).timestamp()
    os.utime(report, (written, written))
    if record is not None:
        write(folder.parent / f"{folder.name}.commit", record + "\n")
    return folder


def test_run_is_named_by_its_commit(tmp_path):
    commit = head()
    progress(f"a run of commit {commit}, one input tracked and unchanged, one untracked")
    folder = write_run(tmp_path / "run", commit, {TRACKED: tracked_digest(), "build/gds/relaxation_clock.gds": "0"})
    run = reports.read_run(folder, SMALL)
    assert run.name == f"signoff run of commit {commit} on 2026-12-24"
    assert run.figure("frequency", "slow temp=85") == 1.0


def test_dirty_run_says_so(tmp_path):
    commit = head()
    progress(f"a run of {commit}-dirty")
    run = reports.read_run(write_run(tmp_path / "run", f"{commit}-dirty", {TRACKED: tracked_digest()}), SMALL)
    assert run.name == f"signoff run of commit {commit} on 2026-12-24 with uncommitted changes"


def test_changed_input_is_named(tmp_path):
    commit = head()
    progress(f"a run of {commit} whose {TRACKED} differs from the commit's")
    run = reports.read_run(write_run(tmp_path / "run", commit, {TRACKED: "0" * 64}), SMALL)
    assert run.name == f"signoff run of commit {commit} on 2026-12-24 with uncommitted changes to {TRACKED}"


@pytest.mark.parametrize("record, message", [
    (None, "names no commit"),
    ("the last commit", "not a commit"),
    ("0000000", "git ls-tree"),
])
def test_run_without_a_commit_fails(tmp_path, record, message):
    progress(f"a .commit record of {record!r}")
    folder = write_run(tmp_path / "run", record, {TRACKED: "0" * 64})
    with pytest.raises(ReportError, match=message):
        reports.read_run(folder, SMALL)


# Readers of values.csv

def test_frequency_given_twice_fails(tmp_path):
    progress("frequency at tt, 27 C on two lines")
    path = write(tmp_path / "values.csv", GOOD + "frequency,tt temp=27,9.7,MHz,layout\n")
    with pytest.raises(ReportError, match="tt at 27 C appears twice"):
        reports.read_frequencies(path, ["tt"], [27.0])
    with pytest.raises(resimulate.ResimulationError, match="tt at 27 C appears twice"):
        resimulate.signoff_figures(path, ["tt"], 27.0)


def test_readers_fail_on_a_missing_table(tmp_path):
    progress("no values.csv for any reader")
    path = tmp_path / "spec" / "values.csv"
    for read in (lambda: reports.read_frequencies(path, ["tt"], [27.0]),
                 lambda: reports.netlists(path, "duty_mismatch"),
                 lambda: reports.signoff_bounds(tmp_path, 30)):
        with pytest.raises(ReportError, match="there is no"):
            read()


def test_readers_fail_on_a_garbled_line(tmp_path):
    progress("a supply_current line that no reader asks for, with a garbled value")
    path = write(tmp_path / "spec" / "values.csv", GOOD + "supply_current,tt temp=27,11O.2,uA,layout\n")
    for read in (lambda: reports.read_frequencies(path, ["tt"], [27.0]),
                 lambda: reports.netlists(path, "duty_mismatch"),
                 lambda: reports.signoff_bounds(tmp_path, 30)):
        with pytest.raises(ReportError, match="not a number"):
            read()
    with pytest.raises(resimulate.ResimulationError, match="not a number"):
        resimulate.signoff_figures(path, ["tt"], 27.0)
