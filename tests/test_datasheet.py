# Generated datasheet
import csv
import json
import re

import pytest

from conftest import ROOT, progress

from aeglay import reports
from aeglay.blocks.relaxation_clock import PORT_TABLE
from aeglay.reports import ReportError
from aeglay.views import datasheet

# spec/values.csv and report.json of the signoff run of commit b249b0d in the CI run pinned to two cores, copied unchanged
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_run"
DOC = ROOT / "doc" / "datasheet.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
REPORT = {"version": "1.6c", "name": "relaxation_clock", "verdict": "PASS", "figures": {}, "checks": {}, "inputs": {}}
FREQUENCY = {"name": "frequency", "min": 8.0, "max": 12.0, "unit": "MHz"}
SUPPLY = {"name": "supply_current", "max": 200.0, "unit": "uA"}


def inside(row):
    if "min" in row and "max" in row:
        return (row["min"] + row["max"]) / 2
    return row["max"] / 2


def table_lines(table, changes=None):
    """One line of values.csv for every point of every row, inside its limits unless changed."""
    changes = changes or {}
    lines = []
    for name, row in reports.rows(table).items():
        if row.get("samples"):
            points = [(f"tt, 3sigma of {row['samples']} samples", value) for value in (-0.9, 0.9)]
        elif name == "area":
            points = [("the bounding box of relaxation_clock", 16864.3)]
        else:
            points = [(where, inside(row)) for where in reports.points(table, row)]
        for where, value in points:
            value = changes.get((name, where), value)
            lines.append([name, where, str(value), row.get("unit", ""), "layout"])
    return lines


def write_run(folder, lines):
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        csv.writer(stream).writerows([HEADER] + lines)
    (folder / "report.json").write_text(json.dumps(REPORT))
    return folder


def made_run(folder, lines):
    write_run(folder, lines)
    values = reports.read_values(folder / "spec" / "values.csv")
    return reports.Run(folder, values, reports.read_report(folder / "report.json"), "signoff run written by the test")


def values_of(numbers, unit="MHz"):
    return [reports.Value("row", f"tt temp={index}", number, unit, "layout") for index, number in enumerate(numbers)]


# Reading the run

def test_complete_run_is_read(tmp_path):
    progress("values.csv with every row of the configuration")
    table = reports.configuration()
    write_run(tmp_path, table_lines(table))
    reports.complete(reports.read_values(tmp_path / "spec" / "values.csv"), table)


def test_missing_row_fails(tmp_path):
    progress("values.csv without the startup row")
    lines = [line for line in table_lines(reports.configuration()) if line[0] != "startup"]
    write_run(tmp_path / "run", lines)
    with pytest.raises(ReportError, match="lacks startup"):
        datasheet.main([str(tmp_path / "run"), "--output", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path)])
    assert not (tmp_path / "datasheet.md").exists()


def test_garbled_figure_fails(tmp_path):
    progress("values.csv with the frequency at tt, 27 C reading 9.7.1")
    lines = table_lines(reports.configuration(), {("frequency", "tt temp=27"): "9.7.1"})
    write_run(tmp_path / "run", lines)
    with pytest.raises(ReportError, match="not a number"):
        datasheet.main([str(tmp_path / "run"), "--output", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path)])
    assert not (tmp_path / "datasheet.md").exists()


# Worst value of a row

@pytest.mark.parametrize("numbers, expected", [((8.1, 11.8), 8.1), ((8.3, 11.9), 11.9), ((8.1, 11.9), 8.1)])
def test_worst_of_two_sided_row_in_both_orders(numbers, expected):
    progress(f"{numbers} against 8 to 12 MHz, either way round")
    for order in (numbers, numbers[::-1]):
        assert datasheet.worst(FREQUENCY, values_of(order)).value == expected


def test_worst_of_max_row_in_both_orders():
    progress("150 and 180 uA against at most 200 uA, either way round")
    for order in ((150.0, 180.0), (180.0, 150.0)):
        found = datasheet.worst(SUPPLY, values_of(order, "uA"))
        assert (found.value, found.margin) == (180.0, 20.0)


@pytest.mark.parametrize("row, value, met", [
    (FREQUENCY, 12.001, False), (FREQUENCY, 11.999, True), (FREQUENCY, 7.999, False), (FREQUENCY, 8.001, True),
    (SUPPLY, 200.01, False), (SUPPLY, 199.99, True)])
def test_limits(row, value, met):
    progress(f"{row['name']} at {value}")
    found = datasheet.worst(row, values_of([inside(row), value]))
    assert found.met == met
    assert (found.margin < 0) == (not met)


def test_row_without_limits_fails():
    progress("a row with neither min nor max")
    with pytest.raises(ReportError, match="no min or max"):
        datasheet.worst({"name": "jitter", "unit": "%"}, values_of([0.09]))


def test_missed_row_in_the_text(tmp_path):
    progress("frequency 7.9 MHz at slow, 85 C in the table")
    table = reports.configuration()
    run = made_run(tmp_path, table_lines(table, {("frequency", "slow temp=85"): 7.9, ("frequency", "tt temp=27"): 9.7}))
    text = datasheet.datasheet(run, table, datasheet.own_rows(), 100e-15, "Monte Carlo named by the test")
    line = next(line for line in text.splitlines() if line.startswith("| frequency |"))
    assert "| 7.9 MHz | slow, 85 C | -0.1 MHz | missed |" in line
    names = [line.split(" | ")[0][2:] for line in text.splitlines() if re.match(r"^\| \w+ \| (binding|stretch|project)", line)]
    kinds = [line.split(" | ")[1] for line in text.splitlines() if re.match(r"^\| \w+ \| (binding|stretch|project)", line)]
    assert kinds == sorted(kinds, key=["binding", "stretch", "project"].index)
    assert names[-2:] == ["hand_formula", "duty_anchor"]


# ADC division ratio

@pytest.mark.parametrize("frequency, ratio, rate", [(9.70e6, 6467, 1499.92), (10.00e6, 6667, 1499.93)])
def test_division_ratio(frequency, ratio, rate):
    progress(f"ratio and rate at {frequency / 1e6:.2f} MHz")
    assert datasheet.division_ratio(frequency) == ratio
    assert datasheet.divided_rate(frequency, ratio) == pytest.approx(rate, abs=0.01)


def test_ten_megahertz_ratio_at_the_typical_frequency():
    progress("6667 at 9.70 MHz")
    assert datasheet.divided_rate(9.70e6, 6667) == pytest.approx(1454.93, abs=0.01)


def test_no_ratio_for_no_frequency():
    progress("ratio of 0 Hz")
    with pytest.raises(ReportError):
        datasheet.division_ratio(0.0)


# Load on CLK

def decks(folder, *texts):
    bench = []
    for index, text in enumerate(texts):
        (folder / f"deck{index}.sp").write_text(f"* deck {index}\n{text}\n.end\n")
        bench.append({"name": f"bench{index}", "deck": f"deck{index}.sp"})
    return {"bench": bench}


def test_load_of_the_benches():
    progress("cload of every deck of the configuration")
    assert datasheet.clock_load(reports.configuration()) == pytest.approx(100e-15)


@pytest.mark.parametrize("texts, message", [
    (("cload CLK 0 100f", "cload CLK VSS 120f"), "unequally"),
    (("cload CLK 0 100f", "* cload CLK 0 100f"), "0 cload lines"),
    (("cload CLK 0 100f", "cload CLK 0 100f\ncload CLK 0 100f"), "2 cload lines"),
    (("cload CLK 0 100f", "cload CLK 0 1o0f"), "cannot read"),
])
def test_bad_loads_fail(tmp_path, texts, message):
    progress(f"decks with {' and '.join(repr(text) for text in texts)}")
    with pytest.raises(ReportError, match=message):
        datasheet.clock_load(decks(tmp_path, *texts), root=tmp_path)


# The longer Monte Carlo

def test_monte_carlo_name():
    progress("run named by doc/monte_carlo.md")
    assert datasheet.monte_carlo_name() == "Monte Carlo run of commit 2dda039 on 2026-12-24, 300 samples at seed 11"


def test_monte_carlo_without_its_row_fails(tmp_path):
    progress("doc/monte_carlo.md without its commit row, then no file")
    copy = tmp_path / "monte_carlo.md"
    copy.write_text("\n".join(line for line in datasheet.MONTE_CARLO.read_text().splitlines()
                              if not line.startswith("| commit |")))
    with pytest.raises(ReportError, match="no commit"):
        datasheet.monte_carlo_name(copy)
    with pytest.raises(ReportError, match="there is no"):
        datasheet.monte_carlo_name(tmp_path / "none.md")


# Real run and the committed datasheet

def test_datasheet_of_the_signoff_fixture():
    progress("datasheet from tests/fixtures/signoff_run")
    table = reports.configuration()
    values = reports.read_values(FIXTURE / "spec" / "values.csv")
    reports.complete(values, table)
    run = reports.Run(FIXTURE, values, reports.read_report(FIXTURE / "report.json"), "signoff run of the fixture")
    text = datasheet.datasheet(run, table, datasheet.own_rows(), datasheet.clock_load(table),
                               datasheet.monte_carlo_name())
    for name in reports.rows(table):
        assert re.search(rf"^\| {name} \| (binding|stretch|project) \|", text, re.MULTILINE), name
    for port in PORT_TABLE:
        assert f"| {port.name} | {port.direction} | {port.function} |" in text
    typical = run.figure("frequency", "tt temp=27") * 1e6
    ratio = round(typical / 1500)
    progress(f"typical {typical / 1e6:.4f} MHz, ratio {ratio}")
    assert f"| division ratio | {ratio} |" in text
    assert f"| ADC rate with {ratio} | {typical / ratio:,.1f} Hz" in text


def test_committed_datasheet_names_its_run():
    progress("first line of doc/datasheet.md")
    first = DOC.read_text().splitlines()[0]
    assert first.startswith("Generated by aeglay/views/datasheet.py from the signoff run of commit ")
    assert re.search(r"signoff run of commit [0-9a-f]{7,40} on \d{4}-\d{2}-\d{2}\b", first)
    assert "It must not be edited by hand." in first
