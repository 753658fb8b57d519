"""Bench runs at the specification's corners."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aeglay import kit  # noqa: E402
from aeglay.analysis import relaxation  # noqa: E402
from aeglay.blocks import relaxation_core  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# Convergence notes during the operating point (gmin stepping, a singular matrix on the way) are not failures
FAILURE = re.compile(r"^\s*error\b|timestep too small|failed!|aborted|cannot|could not", re.IGNORECASE)


class BenchError(RuntimeError):
    """A run that could not be made or read."""


def header(point_corner, temp, parameters, netlist):
    """Return the lines that a run adds after the deck's title: models, temperature, parameters, DUT."""
    lines = kit.corner_lines(point_corner, temp)
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    if netlist:
        lines.append(f".include {netlist.name}")
    return lines


def prepare(folder, deck, point_corner, temp, parameters, netlist):
    """Write one run folder: the kit's .spiceinit, the DUT netlist and the deck behind its header."""
    text = deck.read_text().splitlines()
    if not text or not text[0].strip():
        raise BenchError(f"{deck} has no title line")
    folder.mkdir(parents=True, exist_ok=True)
    # Keep each run on one thread, so that parallel runs share the cores evenly
    init = kit.spiceinit().read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    if netlist:
        shutil.copy(netlist, folder / netlist.name)
    body = [text[0]] + header(point_corner, temp, parameters, netlist) + text[1:]
    (folder / "run.sp").write_text("\n".join(body) + "\n")


def read_figures(log, wanted):
    """Read 'name = number' lines of a run log; fail on an error line or a missing figure."""
    figures = {}
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"the run reports: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            if name in wanted and name in figures:
                raise BenchError(f"the run printed {name} twice")
            try:
                figures[name] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"cannot read the figure in '{line.strip()}'") from error
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return {name: figures[name] for name in wanted}


def run(folder, wanted):
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} in {folder}")
    return read_figures(log, wanted)


def parse_assignments(items, what):
    values = {}
    for item in items:
        name, _, value = item.partition("=")
        if not name or not value:
            raise BenchError(f"{what} '{item}' is not NAME=VALUE")
        if name in values:
            raise BenchError(f"{what} {name} is given twice")
        values[name] = value
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one bench deck at corners and temperatures.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--figures", required=True, help="comma-separated figure names the deck must print")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--temps", default="-40,27,85")
    parser.add_argument("--vdd", type=float, help="supply in place of each corner's own")
    parser.add_argument("--core", action="store_true", help="include the relaxation_core netlist")
    parser.add_argument("--size", action="append", default=[], help="CoreSize field=value")
    parser.add_argument("--reference", action="store_true",
                        help="feed iref from the analysis' reference law at each point")
    parser.add_argument("--param", action="append", default=[], help="extra .param name=value")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--csv", type=Path, help="also write the figures to this table")
    parser.add_argument("--append", action="store_true", help="add the rows to an existing table")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    wanted = [name.strip() for name in arguments.figures.split(",") if name.strip()]
    if not wanted:
        raise BenchError("no figure is named, so no run could fail")
    points = [(relaxation.corner(name), float(temp)) for name in arguments.corners.split(",")
              for temp in arguments.temps.split(",")]
    if arguments.vdd is not None:
        points = [(replace(point_corner, vdd=arguments.vdd), temp) for point_corner, temp in points]
    parameters = parse_assignments(arguments.param, "parameter")

    # DUT netlist
    netlist = None
    fields = {}
    if arguments.core:
        for name, value in parse_assignments(arguments.size, "size").items():
            default = getattr(relaxation_core.CoreSize(), name, None)
            if default is None:
                raise BenchError(f"CoreSize has no field {name}")
            try:
                fields[name] = type(default)(value)
            except ValueError as error:
                kind = "whole number" if isinstance(default, int) else "number"
                raise BenchError(f"size {name} = {value} is not a {kind}") from error
        size = relaxation_core.CoreSize(**fields)
        # Record the side of C_T with every core run, so that a table names the design it belongs to
        fields = {"capacitor_side": size.capacitor_side, **fields}
        netlist = arguments.output / "relaxation_core.spice"
        arguments.output.mkdir(parents=True, exist_ok=True)
        relaxation_core.relaxation_core(size).write(netlist)

    # Check the table to append to before any run
    names = list(parameters) + (["iref"] if arguments.reference else []) + list(fields)
    columns = ["corner", "temp", "vdd"] + [name for index, name in enumerate(names) if name not in names[:index]] + wanted
    command = " ".join(["scripts/run_bench.py"] + [str(item) for item in (argv or sys.argv[1:])])
    if arguments.csv and arguments.append:
        if not arguments.csv.is_file():
            raise BenchError(f"there is no table {arguments.csv} to append to")
        lines = [line for line in arguments.csv.read_text().splitlines() if not line.startswith("#")]
        if not lines or lines[0].split(",") != columns:
            raise BenchError(f"{arguments.csv} has other columns than {','.join(columns)}")

    # Run folders
    jobs = []
    for point_corner, temp in points:
        values = dict(parameters)
        if arguments.reference:
            current = relaxation.reference_current(relaxation.Reference(), point_corner, temp)
            values["iref"] = f"{current:.6e}"
        folder = arguments.output / f"{point_corner.name}_{temp:g}"
        prepare(folder, arguments.deck, point_corner, temp, values, netlist)
        jobs.append((point_corner, temp, folder, values))
        print(f"run_bench: prepared {folder}", flush=True)

    # Runs, two at a time by default
    def one(job):
        point_corner, temp, folder, values = job
        figures = run(folder, wanted)
        print(f"run_bench: {point_corner.name} {temp:g} C: "
              + ", ".join(f"{name} {value:.5g}" for name, value in figures.items()), flush=True)
        return job, figures

    failed = False
    rows = []
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for future in [pool.submit(one, job) for job in jobs]:
            try:
                (point_corner, temp, folder, values), figures = future.result()
            except BenchError as error:
                print(f"run_bench: FAIL {error}", flush=True)
                failed = True
                continue
            rows.append({"corner": point_corner.name, "temp": f"{temp:g}", "vdd": f"{point_corner.vdd:g}",
                         **{name: value for name, value in values.items()},
                         **{name: f"{value:g}" for name, value in fields.items()},
                         **{name: f"{value:.6g}" for name, value in figures.items()}})
    if failed:
        return 1

    # Table of figures
    if arguments.csv:
        if arguments.append:
            handle = open(arguments.csv, "a", newline="")
            handle.write(f"# Appended by {command}\n")
        else:
            handle = open(arguments.csv, "w", newline="")
            handle.write(f"# Written by {command}\n")
        with handle:
            writer = csv.DictWriter(handle, fieldnames=columns)
            if not arguments.append:
                writer.writeheader()
            writer.writerows(rows)
        print(f"run_bench: wrote {arguments.csv}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, relaxation.AnalysisError, kit.KitError) as error:
        print(f"run_bench: ERROR {error}", flush=True)
        sys.exit(2)
