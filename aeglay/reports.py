"""Signoff runs read for reports and views."""

import csv
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "relaxation_clock.toml"
LIMITS = ROOT / "signoff" / "relaxation_clock.limits.toml"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "relaxation_clock"
DOC = ROOT / "doc"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
POINT = re.compile(r"^(\w+) temp=(-?\d+(?:\.\d*)?)$")
REPORT_KEYS = ("version", "name", "verdict", "figures", "checks", "inputs")

# Monte Carlo of the oscillation bench
BENCH = "oscillation"
CORNER = "tt"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")
UNITS = {"duty_error_pp": "pp", "freq_mhz": "MHz"}
COLOURS = {"tt": "#4c72b0", "slow": "#55a868", "fast": "#dd8452"}


class ReportError(RuntimeError):
    """A run folder, table or configuration that could not be read, or lacks what a report needs."""


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Signoff's tables

def read_values(path):
    """Every line of signoff's spec/values.csv, failing on a missing file, a strange header or a garbled figure."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"there is no {shown(path)}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise ReportError(f"{shown(path)} does not start with the columns {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise ReportError(f"{shown(path)}:{number} has {len(line)} fields, not {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, line))
        if not entry["row"] or not entry["where"]:
            raise ReportError(f"{shown(path)}:{number} names no row or no point")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ReportError(f"{shown(path)}:{number}: {entry['row']} at {entry['where']} is "
                              f"'{entry['value']}', not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{shown(path)}:{number}: {entry['row']} at {entry['where']} is "
                              f"'{entry['value']}', not a finite number")
        values.append(Value(entry["row"], entry["where"], value, entry["unit"], entry["netlist"]))
    if not values:
        raise ReportError(f"{shown(path)} holds no figure")
    return values


def read_report(path):
    """signoff's report.json, failing where it lacks a key that a report reads."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"there is no {shown(path)}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{shown(path)} is not readable: {error}") from None
    missing = [key for key in REPORT_KEYS if not isinstance(report, dict) or key not in report]
    if missing:
        raise ReportError(f"{shown(path)} lacks {', '.join(missing)}")
    return report


# Rows of the configuration

def configuration(path=CONFIG):
    """A signoff configuration with its includes, as one table of corners and rows."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {shown(path)}: {error}") from None
    included = table.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = configuration(ROOT / name)
        for key, entries in part.items():
            if isinstance(entries, list) and isinstance(table.get(key, []), list):
                table[key] = entries + table.get(key, [])
            else:
                table.setdefault(key, entries)
    return table


def rows(table):
    """The [[spec]] rows of a configuration by name."""
    found = {}
    for entry in table.get("spec", []):
        if "name" not in entry or entry["name"] in found:
            raise ReportError(f"a [[spec]] row is unnamed or named twice ({entry.get('name')})")
        found[entry["name"]] = entry
    return found


def point(corner, temp):
    """A point as values.csv names it, such as 'tt temp=27'."""
    return f"{corner} temp={temp:g}"


def points(table, row):
    """The points at which signoff measures a row, as values.csv names them.

    A row of samples gives its statistic at the typical corner, which values.csv names in its own
    words, so only its corner is given here. A figure of the layout (CELL.area_um2) has no corner.
    """
    benches = {bench.get("name") for bench in table.get("bench", [])}
    if row.get("figure", "").split(".")[0] not in benches:
        return []
    corners = row.get("corners") or [corner["name"] for corner in table.get("corner", [])]
    if row.get("samples"):
        return [corners[0]]
    temps = row.get("at", {}).get("temp")
    if temps:
        return [point(corner, temp) for corner in corners for temp in temps]
    return list(corners)


# Run

@dataclass(frozen=True)
class Run:
    folder: Path
    values: list
    report: dict
    name: str

    def figures(self, row):
        """Every value of one row."""
        found = [value for value in self.values if value.row == row]
        if not found:
            raise ReportError(f"the {self.name} holds no {row} row")
        return found

    def figure(self, row, where):
        """The one value of a row at one point."""
        found = [value for value in self.figures(row) if value.where == where]
        if len(found) != 1:
            raise ReportError(f"the {self.name} holds {len(found)} values of {row} at {where}")
        return found[0].value


def complete(values, table):
    """Fail where values.csv lacks a row of the configuration or a point of one."""
    missing = []
    for name, row in rows(table).items():
        held = [value.where for value in values if value.row == name]
        if not held:
            missing.append(name)
            continue
        for point in points(table, row):
            if not any(where == point or where.startswith(point + ",") for where in held):
                missing.append(f"{name} at {point}")
    if missing:
        raise ReportError(f"values.csv lacks {', '.join(missing)}")


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True)
    if done.returncode != 0:
        raise ReportError(f"git {' '.join(words)} failed: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def commit_of(folder, report):
    """The commit recorded beside a run, whether its tree was dirty, and the tracked inputs that differ from it."""
    record = Path(folder).parent / f"{Path(folder).name}.commit"
    if not record.is_file():
        raise ReportError(f"there is no {shown(record)}, so the run names no commit; make signoff writes it")
    match = re.fullmatch(r"([0-9a-f]{7,40})(-dirty)?", record.read_text().strip())
    if not match:
        raise ReportError(f"{shown(record)} holds '{record.read_text().strip()}', not a commit")
    commit = match.group(1)
    tracked = set(git("ls-tree", "-r", "--name-only", commit).decode().splitlines())
    changed = [path for path, digest in sorted(report["inputs"].items())
               if path in tracked and hashlib.sha256(git("show", f"{commit}:{path}")).hexdigest() != digest]
    return commit, bool(match.group(2)), changed


def read_run(folder=SIGNOFF_RUN, table=None):
    """A signoff run folder with every row of the configuration, named by its commit and date."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    report = read_report(folder / "report.json")
    complete(values, configuration() if table is None else table)
    commit, dirty, changed = commit_of(folder, report)
    written = datetime.fromtimestamp((folder / "report.json").stat().st_mtime, timezone.utc)
    name = f"signoff run of commit {commit} on {written:%Y-%m-%d}"
    if changed:
        name += f" with uncommitted changes to {', '.join(changed)}"
    elif dirty:
        name += " with uncommitted changes"
    return Run(folder, values, report, name)


# Monte Carlo samples

@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    freq_mhz: float
    duty_error_pp: float


@dataclass(frozen=True)
class Spread:
    figure: str
    count: int
    mean: float
    sigma: float
    worst: Sample

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def sample_seeds(seed, count):
    """ngspice seeds of samples 1 to count, as signoff draws them for --seed."""
    base = abs(seed) % 100_000 * 10_000
    return [base + number for number in range(1, count + 1)]


def read_post(path, wanted=tuple(UNITS)):
    """Read the wanted figures from a post script's log of 'name = number' lines."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"there is no {path.name} in {path.parent}, so the run or its post script failed")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in figures:
            raise ReportError(f"{path}:{number} prints {name} a second time")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {name} = '{text}' is not a finite number")
        figures[name] = value
    missing = [name for name in wanted if name not in figures]
    if missing:
        told = " ".join(line.strip() for line in path.read_text(errors="replace").splitlines() if "ERROR" in line)
        raise ReportError(f"{path} holds no {' or '.join(missing)}" + (f" ({told})" if told else ""))
    return figures


def read_samples(folder, seed, count):
    """Read every sample of a run folder, and fail on any sample that is missing, failed or garbled."""
    if count < 2:
        raise ReportError(f"{count} samples give no sigma; ask for 2 or more")
    bench = Path(folder) / "spec" / BENCH
    if not bench.is_dir():
        raise ReportError(f"there is no {bench}, so signoff ran no {BENCH} bench there")
    seeds = sample_seeds(seed, count)
    found = {int(match.group(1)) for match in map(SAMPLE_FOLDER.match, os.listdir(bench)) if match}
    unasked = sorted(found - set(seeds))
    if unasked:
        raise ReportError(f"{bench} holds samples that were not asked for (ngspice seeds "
                          f"{', '.join(map(str, unasked[:5]))}), so it is not a run of {count} samples "
                          f"at seed {seed}")

    # Collect every failed sample before giving up, so that none is hidden behind the first
    samples, failures = [], []
    for number, sample_seed in enumerate(seeds, start=1):
        folder_name = f"{CORNER}_sample_{sample_seed}"
        if sample_seed not in found:
            failures.append(f"sample {number} (ngspice seed {sample_seed}): no folder {bench / folder_name}")
            continue
        try:
            figures = read_post(bench / folder_name / "post.log")
        except ReportError as error:
            failures.append(f"sample {number} (ngspice seed {sample_seed}): {error}")
            continue
        samples.append(Sample(number, sample_seed, figures["freq_mhz"], figures["duty_error_pp"]))
    if failures:
        raise ReportError(f"{len(failures)} of {count} samples could not be read:\n  " + "\n  ".join(failures))
    return samples


# Statistics

def spread(samples, figure, centre=None):
    """Mean, sample sigma (n - 1) and the sample farthest from centre (default: the mean).

    Among samples equally far from the centre the lowest sample number is the worst, so the choice
    does not depend on the order of the list.
    """
    values = [getattr(sample, figure) for sample in samples]
    if len(values) < 2:
        raise ReportError(f"{len(values)} values of {figure} give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    middle = mean if centre is None else centre
    worst = max(samples, key=lambda sample: (abs(getattr(sample, figure) - middle), -sample.number))
    return Spread(figure, len(values), mean, sigma, worst)


def signoff_bounds(folder, count):
    """signoff's own duty_mismatch figures (mean - 3 sigma and mean + 3 sigma) for a run, to quote beside ours."""
    table = Path(folder) / "spec" / "values.csv"
    found = [value for value in read_values(table) if value.row == "duty_mismatch"]
    if len(found) != 2:
        raise ReportError(f"{shown(table)} holds {len(found)} duty_mismatch rows, not the two of mean +- 3 sigma")
    for value in found:
        match = re.search(r"3sigma of (\d+) samples", value.where)
        if not match or int(match.group(1)) != count:
            raise ReportError(f"{shown(table)}: duty_mismatch is taken '{value.where}', not over {count} samples")
    low, high = sorted(value.value for value in found)
    return low, high


# Limits

def limits():
    return tomllib.loads(LIMITS.read_text())


def limits_row(table, name):
    """The one row of the limits file with this name."""
    found = [entry for entry in table.get("spec", []) if entry.get("name") == name]
    if len(found) != 1:
        raise ReportError(f"{LIMITS} holds {len(found)} rows named {name}")
    return found[0]


def duty_limits():
    row = limits_row(limits(), "duty_mismatch")
    if "min" not in row or "max" not in row:
        raise ReportError(f"{LIMITS} has no duty_mismatch row with min and max")
    return row["min"], row["max"]


# Plots

def pyplot():
    """matplotlib's pyplot on the Agg backend, which needs no display."""
    try:
        import matplotlib
    except ImportError:
        raise ReportError("matplotlib is not installed; make venv installs the plot extra") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def save(figure, path, tool):
    """Write a PNG without a timestamp, so that the same run gives the same file."""
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)
    print(f"{tool}: wrote {path} ({Path(path).stat().st_size // 1024} kB)", flush=True)


def histogram(samples, result, title, label, path, limits=(), tool="monte_carlo"):
    plot = pyplot()
    from matplotlib import ticker
    figure, axes = plot.subplots(figsize=(6.4, 4.0))
    values = [getattr(sample, result.figure) for sample in samples]
    axes.hist(values, bins="auto", color="#4c72b0", edgecolor="white")
    worst = getattr(result.worst, result.figure)
    axes.axvline(worst, color="#dd8452", linestyle=":", linewidth=1.5,
                 label=f"worst, sample {result.worst.number} at {worst:.4g}")
    axes.axvline(result.mean, color="black", linewidth=1.2, label=f"mean {result.mean:.4g}")
    axes.axvline(result.low, color="black", linestyle="--", linewidth=1,
                 label=f"mean \u00b1 3 sigma, {result.low:.4g} to {result.high:.4g}")
    axes.axvline(result.high, color="black", linestyle="--", linewidth=1)
    for index, limit in enumerate(limits):
        axes.axvline(limit, color="#c44e52", linewidth=1.5,
                     label=f"limits, {' and '.join(f'{value:g}' for value in limits)}" if index == 0 else None)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes.legend(fontsize=8, loc="best")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, tool)


def plot_histograms(samples, duty, frequency, run, duty_path, frequency_path, tool="monte_carlo"):
    where = f"{run['samples']} mismatch samples at tt, 27 C (seed {run['seed']}, {run.get('netlist', 'schematic')})"
    histogram(samples, duty, f"Duty error of {where}", "duty error (pp)", duty_path, duty_limits(), tool)
    histogram(samples, frequency, f"Frequency of {where}", "frequency (MHz)", frequency_path, tool=tool)


def read_frequencies(table, corners, temps):
    """freq_mhz of the frequency row at every corner and temperature, from signoff's values.csv."""
    found = {}
    netlists = set()
    for number, entry in enumerate(read_values(table), start=2):
        if entry.row != "frequency":
            continue
        match = POINT.match(entry.where)
        if not match:
            raise ReportError(f"{shown(table)}:{number}: cannot read the point '{entry.where}'")
        corner, temp = match.group(1), float(match.group(2))
        if (corner, temp) in found:
            raise ReportError(f"{shown(table)}:{number}: {corner} at {temp:g} C appears twice")
        found[(corner, temp)] = entry.value
        netlists.add(entry.netlist or "unknown")
    missing = [f"{corner} {temp:g} C" for corner in corners for temp in temps if (corner, temp) not in found]
    if missing:
        raise ReportError(f"{shown(table)} has no frequency at {', '.join(missing)}")
    return {corner: [found[(corner, temp)] for temp in temps] for corner in corners}, sorted(netlists)


def netlists(table, name):
    """The netlists (schematic or layout) on which signoff measured a row."""
    found = sorted({value.netlist or "unknown" for value in read_values(table) if value.row == name})
    if not found:
        raise ReportError(f"{shown(table)} holds no {name} row")
    return found


def source(folder):
    """A line that names the run behind a plot: its commit where one is recorded beside it, else its folder,
    with the signoff version and the time values.csv was written."""
    report = Path(folder) / "report.json"
    version = ""
    if report.is_file():
        try:
            version = f"signoff {json.loads(report.read_text()).get('version', '?')} "
        except json.JSONDecodeError:
            version = ""
    record = Path(folder).parent / f"{Path(folder).name}.commit"
    run = f"of commit {record.read_text().strip()}" if record.is_file() else f"in {shown(folder)}"
    written = datetime.fromtimestamp((Path(folder) / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    return f"{version}run {run}, values.csv written {written:%Y-%m-%d %H:%M} UTC"


def frequency_plot(folder, path, tool="plots"):
    """Frequency against temperature at each corner, with the limits of the frequency row."""
    table = limits()
    frequency = limits_row(table, "frequency")
    corners = [corner["name"] for corner in table.get("corner", [])]
    temps = [float(temp) for temp in frequency.get("at", {}).get("temp", [])]
    if not corners or not temps or "min" not in frequency or "max" not in frequency:
        raise ReportError(f"{LIMITS} lacks the corners, temperatures or limits of the frequency row")
    values, measured = read_frequencies(Path(folder) / "spec" / "values.csv", corners, temps)

    plot = pyplot()
    figure, axes = plot.subplots(figsize=(6.4, 4.2))
    for corner in corners:
        axes.plot(temps, values[corner], marker="o", color=COLOURS.get(corner), label=corner)
        for temp, value in zip(temps, values[corner]):
            axes.annotate(f"{value:.3f}", (temp, value), textcoords="offset points", xytext=(0, 6), ha="center",
                          fontsize=7)
    for index, limit in enumerate((frequency["min"], frequency["max"])):
        axes.axhline(limit, color="#c44e52", linewidth=1.5,
                     label=f"limits, {frequency['min']:g} and {frequency['max']:g} MHz" if index == 0 else None)
    axes.set_ylim(frequency["min"] - 0.5, frequency["max"] + 0.5)
    axes.set_xticks(temps)
    axes.set_title(f"Frequency against temperature at each corner ({', '.join(measured)})", fontsize=10)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (MHz)")
    axes.legend(fontsize=8, loc="upper center", bbox_to_anchor=(0.5, 0.8), ncol=len(corners) + 1)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, source(folder), fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, tool)
    for corner in corners:
        print(f"{tool}: {corner}: " + ", ".join(f"{value:.4f} MHz at {temp:g} C"
                                                for temp, value in zip(temps, values[corner])), flush=True)


def duty_plot(folder, path, count, seed, tool="plots"):
    """Duty error of each Monte Carlo sample, with its mean +- 3 sigma and the limits of the duty_mismatch row."""
    samples = read_samples(folder, seed, count)
    duty = spread(samples, "duty_error_pp", centre=0.0)
    low, high = duty_limits()
    measured = netlists(Path(folder) / "spec" / "values.csv", "duty_mismatch")

    plot = pyplot()
    figure, axes = plot.subplots(figsize=(6.4, 4.2))
    numbers = [sample.number for sample in samples]
    axes.plot(numbers, [sample.duty_error_pp for sample in samples], linestyle="none", marker="o", markersize=4,
              color="#4c72b0", label="sample")
    axes.axhline(duty.mean, color="black", linewidth=1.2, label=f"mean {duty.mean:.3f}")
    axes.axhline(duty.low, color="black", linestyle="--", linewidth=1,
                 label=f"mean \u00b1 3 sigma, {duty.low:.3f} to {duty.high:.3f}")
    axes.axhline(duty.high, color="black", linestyle="--", linewidth=1)
    for index, limit in enumerate((low, high)):
        axes.axhline(limit, color="#c44e52", linewidth=1.5,
                     label=f"limits, {low:g} and {high:g} pp" if index == 0 else None)
    axes.set_ylim(low - 0.4, high + 0.4)
    axes.set_title(f"Duty error of {count} mismatch samples at tt, 27 C (seed {seed}, {', '.join(measured)})",
                   fontsize=10)
    axes.set_xlabel("Monte Carlo sample")
    axes.set_ylabel("duty error (pp)")
    axes.legend(fontsize=8, loc="lower right", ncol=2)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, source(folder), fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, tool)
    print(f"{tool}: duty_error_pp mean {duty.mean:.4f} pp, sigma {duty.sigma:.4f} pp, mean +- 3 sigma "
          f"{duty.low:.4f} to {duty.high:.4f} pp, worst sample {duty.worst.number} at "
          f"{duty.worst.duty_error_pp:.4f} pp", flush=True)


# Monte Carlo report

def runs_in(folder):
    bench = Path(folder) / "spec" / BENCH
    return sum(1 for entry in bench.iterdir() if entry.is_dir())


def report(folder, run, duty, frequency, bounds, images, published=False):
    """Markdown of one run, with image links relative to where the text is written."""
    seeds = sample_seeds(run["seed"], run["samples"])
    count = runs_in(folder)
    cpu = run.get("cpu_user_s", math.nan) + run.get("cpu_system_s", math.nan)
    state = "with uncommitted changes" if run.get("dirty") else "clean"
    command = run.get("command", "unknown")
    cores = run.get("cores", 0)
    origin = f"the run in {shown(folder)}"
    lines = [
        f"Generated by scripts/monte_carlo.py{' --publish' if published else ''} from {origin}. "
        "Rerun the script rather than editing this file.",
        "",
        "# Monte Carlo of the relaxation clock",
        "",
        f"The oscillation bench ran on the {run.get('netlist', 'schematic')} at tt (2.5 V, 27 C) with "
        f"{run['samples']} mismatch samples. "
        "Each sample draws the kit's mismatch models with its own ngspice seed, and the bench's post script "
        "(aeglay.measure) prints its duty_error_pp and freq_mhz.",
        "",
        "| run | |",
        "|---|---|",
        f"| started | {run['started']} |",
        f"| finished | {run.get('finished', 'unknown')} ({run.get('wall_s', math.nan):.0f} s) |",
        f"| samples | {run['samples']} |",
        f"| seed | {run['seed']} (ngspice seeds {seeds[0]} to {seeds[-1]}) |",
        f"| commit | {run['commit']}, {state} |",
        f"| command | `{command}` |",
        f"| signoff | `{run.get('signoff_command', 'unknown')}` ({run.get('signoff_version', 'unknown')}, "
        f"{run.get('ngspice_version', 'unknown')}), exit status {run['signoff_status']} |",
        f"| CPU time | {cpu:.0f} s for {count} runs on {cores} core{'s' * (cores != 1)}, {cpu / count:.1f} s a run |",
        "",
        "The CPU time is the user and system time of signoff sim and everything it started, so it includes "
        f"the {count - run['samples']} tt runs without mismatch that the bench's other rows ask for.",
        "",
        "## Results",
        "",
        "| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | worst sample | worst value | ngspice seed |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for item in (duty, frequency):
        unit = UNITS[item.figure]
        lines.append(f"| {item.figure} ({unit}) | {item.mean:.4f} | {item.sigma:.4f} | {item.low:.4f} | "
                     f"{item.high:.4f} | {item.worst.number} | {getattr(item.worst, item.figure):.4f} | "
                     f"{item.worst.seed} |")
    low, high = duty_limits()
    lines += [
        "",
        "Sigma is the sample standard deviation (n - 1). The worst duty sample is the one with the largest "
        "|duty_error_pp|, and the worst frequency sample is the one farthest from the mean frequency. "
        "These statistics are the script's own, from the post.log of every sample.",
        "",
        f"signoff judges the duty_mismatch row itself. Its figure for the same run, quoted from spec/values.csv, "
        f"is {bounds[0]:.4f} to {bounds[1]:.4f} pp (signoff's), against a limit of {low:g} to {high:g} pp.",
        "",
        f"![Duty error histogram]({images[0]})",
        "",
        f"![Frequency histogram]({images[1]})",
        "",
        "The sample folders are spec/oscillation/tt_sample_SEED in the run folder, and doc/benches.md "
        "(Monte Carlo) tells how to rerun one.",
        "",
        "## Signoff summary",
        "",
        "```",
        *[line for line in run.get("signoff_output", []) if line.startswith(("row ", "oscillation "))],
        "```",
        "",
    ]
    return "\n".join(lines)


def write_report(folder, run, target, prefix, published, tool="monte_carlo"):
    """Read a run folder's samples and write the report and histograms."""
    samples = read_samples(folder, run["seed"], run["samples"])
    duty = spread(samples, "duty_error_pp", centre=0.0)
    frequency = spread(samples, "freq_mhz")
    bounds = signoff_bounds(folder, run["samples"])
    for item in (duty, frequency):
        print(f"{tool}: {item.figure} mean {item.mean:.5g}, sigma {item.sigma:.4g}, "
              f"mean +- 3 sigma {item.low:.5g} to {item.high:.5g}, worst sample {item.worst.number} "
              f"(ngspice seed {item.worst.seed}) at {getattr(item.worst, item.figure):.5g}", flush=True)

    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    images = [f"{prefix}duty.png", f"{prefix}frequency.png"]
    plot_histograms(samples, duty, frequency, run, target / images[0], target / images[1], tool)
    name = "monte_carlo.md" if published else "report.md"
    (target / name).write_text(report(folder, run, duty, frequency, bounds, images, published))
    print(f"{tool}: wrote {target / name}", flush=True)
