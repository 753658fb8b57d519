"""Oscillation bench on klayout-pex's netlist."""

import argparse
import os
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aeglay import kit, measure, reports
from aeglay.analysis import relaxation

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "oscillation.sp"
CONFIG = ROOT / "signoff" / "relaxation_clock.toml"
LIMITS = ROOT / "signoff" / "relaxation_clock.limits.toml"
FREQUENCY_ROW = "frequency"

BENCH = "oscillation"


class ResimulationError(RuntimeError):
    """A run that could not be made or measured, or a figure outside its row."""


def configuration(config=CONFIG):
    try:
        return tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResimulationError(f"cannot read {config}: {error}") from error


def spice_options(config=CONFIG):
    """The [spice] options of the project's signoff configuration, so both extractions run alike."""
    return configuration(config).get("spice", {}).get("options", "")


def window(config=CONFIG):
    """The arguments of aeglay.measure in the oscillation bench's post script, so both runs measure alike.

    The hand ratio is left out, because it reads signoff's own run folder.
    """
    benches = [bench for bench in configuration(config).get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1 or "post" not in benches[0]:
        raise ResimulationError(f"{config} holds no single {BENCH} bench with a post script")
    words = shlex.split(benches[0]["post"])
    if "aeglay.measure" not in words or words[words.index("aeglay.measure") + 1:][:1] != [BENCH]:
        raise ResimulationError(f"the {BENCH} bench's post script in {config} is not aeglay.measure {BENCH}")
    try:
        arguments = measure.parser().parse_args(words[words.index("aeglay.measure") + 1:])
    except SystemExit:
        raise ResimulationError(f"cannot read the {BENCH} bench's post script in {config}") from None
    arguments.hand = False
    return arguments


def prepare(folder, netlist, point_corner, temp, options):
    """Write one run folder: the kit's .spiceinit, the netlist and the deck behind its corner's lines."""
    deck = DECK.read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit().read_text() + "\nset num_threads=1\n")
    (folder / "block.spice").write_text(Path(netlist).read_text())
    header = kit.corner_lines(point_corner, temp) + [".include block.spice"]
    if options:
        header.append(f".options {options}")
    (folder / "run.sp").write_text("\n".join([deck[0]] + header + deck[1:]) + "\n")


def simulate(folder, point_corner):
    """Run ngspice in a prepared folder and measure the clock as the signoff bench does."""
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResimulationError(f"ngspice exited with {result.returncode} in {folder}")
    return measured(folder, point_corner)


def measured(folder, point_corner, config=CONFIG):
    """Figures of the waveform in a run folder."""
    arguments = window(config)
    arguments.vdd = point_corner.vdd
    try:
        return measure.oscillation(Path(folder), arguments)
    except measure.MeasureError as error:
        raise ResimulationError(f"{folder}: {error}") from error


def frequency_row(limits=LIMITS):
    """Least and greatest frequency of the specification's frequency row."""
    rows = [row for row in configuration(limits).get("spec", []) if row.get("name") == FREQUENCY_ROW]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise ResimulationError(f"{limits} holds no single frequency row with min and max")
    return float(rows[0]["min"]), float(rows[0]["max"])


def judge(frequency_mhz, row):
    """Fail a frequency outside the row."""
    low, high = row
    if not low <= frequency_mhz <= high:
        raise ResimulationError(f"the clock runs at {frequency_mhz:.3f} MHz on klayout-pex's netlist, "
                                f"outside the frequency row's {low:g} to {high:g} MHz")


def signoff_figures(values, corners, temp, row=FREQUENCY_ROW):
    """A row's figure in signoff's spec/values.csv at each corner and one temperature."""
    path = Path(values)
    try:
        table = reports.read_values(path)
    except reports.ReportError as error:
        raise ResimulationError(f"{error}, so signoff's figures are unknown") from None
    found = {}
    for number, entry in enumerate(table, start=2):
        if entry.row != row:
            continue
        match = reports.POINT.match(entry.where)
        if not match:
            raise ResimulationError(f"{path}:{number}: cannot read the point '{entry.where}'")
        name, at = match.group(1), float(match.group(2))
        if name not in corners or at != temp:
            continue
        if name in found:
            raise ResimulationError(f"{path}:{number}: {name} at {at:g} C appears twice")
        found[name] = entry.value
    missing = [name for name in corners if name not in found]
    if missing:
        raise ResimulationError(f"{path} has no {row} figure at {', '.join(missing)}, {temp:g} C")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the oscillation bench on klayout-pex's netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--judge", action="store_true", help="fail a frequency outside the frequency row")
    arguments = parser.parse_args(argv)

    if not arguments.netlist.is_file():
        raise ResimulationError(f"there is no netlist {arguments.netlist}")
    options = spice_options()
    points = [relaxation.corner(name.strip()) for name in arguments.corners.split(",") if name.strip()]
    for point_corner in points:
        folder = arguments.out / f"{point_corner.name}_{arguments.temp:g}"
        prepare(folder, arguments.netlist, point_corner, arguments.temp, options)
        print(f"resimulate: prepared {folder}", flush=True)

    def one(point_corner):
        return point_corner, simulate(arguments.out / f"{point_corner.name}_{arguments.temp:g}", point_corner)

    row = frequency_row()
    failed = []
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for point_corner, figures in pool.map(one, points):
            print(f"resimulate: {point_corner.name} {arguments.temp:g} C: freq_mhz = {figures['freq_mhz']:.4f}, "
                  f"duty_error_pp = {figures['duty_error_pp']:+.3f}, supply_ua = {figures['supply_ua']:.2f}",
                  flush=True)
            if arguments.judge:
                try:
                    judge(figures["freq_mhz"], row)
                except ResimulationError as error:
                    failed.append(str(error))
    for reason in failed:
        print(f"resimulate: FAIL {reason}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResimulationError, relaxation.AnalysisError, kit.KitError) as error:
        print(f"resimulate: ERROR {error}", flush=True)
        sys.exit(2)
