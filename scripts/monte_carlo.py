"""Monte Carlo runs of the relaxation clock."""

import argparse
import csv
import json
import math
import os
import re
import resource
import shlex
import shutil
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/relaxation_clock.toml"
LIMITS = ROOT / "signoff" / "relaxation_clock.limits.toml"
BENCH = "oscillation"
CORNER = "tt"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "relaxation_clock"
DOC = ROOT / "doc"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")
UNITS = {"duty_error_pp": "pp", "freq_mhz": "MHz"}


class MonteCarloError(RuntimeError):
    """A run, a sample or a table that could not be made or read."""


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


# Samples

def sample_seeds(seed, count):
    """ngspice seeds of samples 1 to count, as signoff draws them for --seed."""
    base = abs(seed) % 100_000 * 10_000
    return [base + number for number in range(1, count + 1)]


def read_post(path, wanted=tuple(UNITS)):
    """Read the wanted figures from a post script's log of 'name = number' lines."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"there is no {path.name} in {path.parent}, so the run or its post script failed")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in figures:
            raise MonteCarloError(f"{path}:{number} prints {name} a second time")
        try:
            value = float(text)
        except ValueError:
            raise MonteCarloError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MonteCarloError(f"{path}:{number}: {name} = '{text}' is not a finite number")
        figures[name] = value
    missing = [name for name in wanted if name not in figures]
    if missing:
        told = " ".join(line.strip() for line in path.read_text(errors="replace").splitlines() if "ERROR" in line)
        raise MonteCarloError(f"{path} holds no {' or '.join(missing)}" + (f" ({told})" if told else ""))
    return figures


def read_samples(folder, seed, count):
    """Read every sample of a run folder, and fail on any sample that is missing, failed or garbled."""
    if count < 2:
        raise MonteCarloError(f"{count} samples give no sigma; ask for 2 or more")
    bench = Path(folder) / "spec" / BENCH
    if not bench.is_dir():
        raise MonteCarloError(f"there is no {bench}, so signoff ran no {BENCH} bench there")
    seeds = sample_seeds(seed, count)
    found = {int(match.group(1)) for match in map(SAMPLE_FOLDER.match, os.listdir(bench)) if match}
    unasked = sorted(found - set(seeds))
    if unasked:
        raise MonteCarloError(f"{bench} holds samples that were not asked for (ngspice seeds "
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
        except MonteCarloError as error:
            failures.append(f"sample {number} (ngspice seed {sample_seed}): {error}")
            continue
        samples.append(Sample(number, sample_seed, figures["freq_mhz"], figures["duty_error_pp"]))
    if failures:
        raise MonteCarloError(f"{len(failures)} of {count} samples could not be read:\n  " + "\n  ".join(failures))
    return samples


# Statistics

def spread(samples, figure, centre=None):
    """Mean, sample sigma (n - 1) and the sample farthest from centre (default: the mean).

    Among samples equally far from the centre the lowest sample number is the worst, so the choice
    does not depend on the order of the list.
    """
    values = [getattr(sample, figure) for sample in samples]
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} values of {figure} give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    middle = mean if centre is None else centre
    worst = max(samples, key=lambda sample: (abs(getattr(sample, figure) - middle), -sample.number))
    return Spread(figure, len(values), mean, sigma, worst)


def signoff_bounds(folder, count):
    """signoff's own duty_mismatch figures (mean - 3 sigma and mean + 3 sigma) for a run, to quote beside ours."""
    table = Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        raise MonteCarloError(f"there is no {table}")
    with open(table, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == "duty_mismatch"]
    if len(rows) != 2:
        raise MonteCarloError(f"{table} holds {len(rows)} duty_mismatch rows, not the two of mean +- 3 sigma")
    for row in rows:
        match = re.search(r"3sigma of (\d+) samples", row.get("where") or "")
        if not match or int(match.group(1)) != count:
            raise MonteCarloError(f"{table}: duty_mismatch is taken '{row.get('where')}', not over {count} samples")
    try:
        values = sorted(float(row["value"]) for row in rows)
    except (TypeError, ValueError):
        raise MonteCarloError(f"{table}: a duty_mismatch value is not a number") from None
    return values[0], values[1]


# Plots

def pyplot():
    """matplotlib's pyplot on the Agg backend, which needs no display."""
    try:
        import matplotlib
    except ImportError:
        raise MonteCarloError("matplotlib is not installed; make venv installs the plot extra") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def save(figure, path, tool="monte_carlo"):
    """Write a PNG without a timestamp, so that the same run gives the same file."""
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)
    print(f"{tool}: wrote {path} ({Path(path).stat().st_size // 1024} kB)", flush=True)


def histogram(samples, result, title, label, path, limits=()):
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
    save(figure, path)


def limits():
    return tomllib.loads(LIMITS.read_text())


def limits_row(table, name):
    """The one row of the limits file with this name."""
    rows = [entry for entry in table.get("spec", []) if entry.get("name") == name]
    if len(rows) != 1:
        raise MonteCarloError(f"{LIMITS} holds {len(rows)} rows named {name}")
    return rows[0]


def duty_limits():
    row = limits_row(limits(), "duty_mismatch")
    if "min" not in row or "max" not in row:
        raise MonteCarloError(f"{LIMITS} has no duty_mismatch row with min and max")
    return row["min"], row["max"]


def plot_histograms(samples, duty, frequency, run, duty_path, frequency_path):
    where = f"{run['samples']} mismatch samples at tt, 27 C (seed {run['seed']}, {run.get('netlist', 'schematic')})"
    histogram(samples, duty, f"Duty error of {where}", "duty error (pp)", duty_path, duty_limits())
    histogram(samples, frequency, f"Frequency of {where}", "frequency (MHz)", frequency_path)


# Run

def git_state():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise MonteCarloError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    return {"commit": git("rev-parse", "--short", "HEAD"), "dirty": bool(git("status", "--porcelain"))}


def version(command):
    """First line of a tool's version that names it, or 'unknown'."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    for line in (done.stdout + done.stderr).splitlines():
        words = line.strip("* ").split(" : ")[0].strip()
        if words:
            return words
    return "unknown"


def run_signoff(out, samples, seed, cores, schematic=False):
    """Run signoff sim on the oscillation bench at tt, streaming its output, and return what names the run.

    signoff extracts the tile and simulates its netlist, unless schematic is set.
    """
    if Path(out).resolve() == SIGNOFF_RUN.resolve():
        raise MonteCarloError(f"{out} holds the last signoff run, which signoff sim would empty; choose another folder")
    signoff = shutil.which("signoff")
    if not signoff:
        raise MonteCarloError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, BENCH] + (["--schematic"] if schematic else []) \
        + ["--corner", CORNER, "--samples", str(samples), "--seed", str(seed), "--out", str(out), "-j", str(cores)]
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    run = {"samples": samples, "seed": seed, "cores": cores, "netlist": "schematic" if schematic else "extracted tile",
           **git_state(),
           "signoff_version": version([signoff, "--version"]), "ngspice_version": version(["ngspice", "--version"]),
           "command": shlex.join(["scripts/monte_carlo.py", *sys.argv[1:]]), "signoff_command": shlex.join(command)}
    print(f"monte_carlo: {run['signoff_command']}", flush=True)

    # Take the CPU time of signoff and every ngspice and post script under it from the children's accounting
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = datetime.now().astimezone()
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    status = process.wait()
    finished = datetime.now().astimezone()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    run |= {"started": started.isoformat(sep=" ", timespec="seconds"),
            "finished": finished.isoformat(sep=" ", timespec="seconds"),
            "wall_s": round((finished - started).total_seconds(), 1),
            "cpu_user_s": round(after.ru_utime - before.ru_utime, 1),
            "cpu_system_s": round(after.ru_stime - before.ru_stime, 1),
            "signoff_status": status, "signoff_output": lines}
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "run.json").write_text(json.dumps(run, indent=1) + "\n")
    print(f"monte_carlo: signoff sim exited with {status} after {run['wall_s']:.0f} s, "
          f"{run['cpu_user_s'] + run['cpu_system_s']:.0f} CPU s", flush=True)
    return run


def read_run(folder):
    path = Path(folder) / "run.json"
    if not path.is_file():
        raise MonteCarloError(f"there is no {path}, so {folder} was not written by this script")
    try:
        run = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MonteCarloError(f"{path} is not readable: {error}") from None
    missing = [key for key in ("samples", "seed", "started", "commit", "signoff_status") if key not in run]
    if missing:
        raise MonteCarloError(f"{path} lacks {', '.join(missing)}")
    return run


# Report

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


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
    source = f"the run in {shown(folder)}"
    lines = [
        f"Generated by scripts/monte_carlo.py{' --publish' if published else ''} from {source}. "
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


def write_report(folder, run, target, prefix, published):
    """Read a run folder's samples and write the report and histograms."""
    samples = read_samples(folder, run["seed"], run["samples"])
    duty = spread(samples, "duty_error_pp", centre=0.0)
    frequency = spread(samples, "freq_mhz")
    bounds = signoff_bounds(folder, run["samples"])
    for item in (duty, frequency):
        print(f"monte_carlo: {item.figure} mean {item.mean:.5g}, sigma {item.sigma:.4g}, "
              f"mean +- 3 sigma {item.low:.5g} to {item.high:.5g}, worst sample {item.worst.number} "
              f"(ngspice seed {item.worst.seed}) at {getattr(item.worst, item.figure):.5g}", flush=True)

    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    images = [f"{prefix}duty.png", f"{prefix}frequency.png"]
    plot_histograms(samples, duty, frequency, run, target / images[0], target / images[1])
    name = "monte_carlo.md" if published else "report.md"
    (target / name).write_text(report(folder, run, duty, frequency, bounds, images, published))
    print(f"monte_carlo: wrote {target / name}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Monte Carlo of the relaxation clock and report it.")
    parser.add_argument("--runs", type=int, help="mismatch samples (default 300)")
    parser.add_argument("--seed", type=int, help="signoff's seed of the draw (default 0)")
    parser.add_argument("--cores", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic, not the extracted tile")
    parser.add_argument("--out", type=Path, default=Path("build/mc"), help="run folder, emptied by signoff first")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--report-only", action="store_true", help="write the report of an existing run folder again")
    mode.add_argument("--publish", action="store_true", help="copy an existing run's report into doc/")
    parser.add_argument("--doc", type=Path, default=DOC, help="folder that --publish writes to (default doc)")
    arguments = parser.parse_args(argv)

    # Read an existing run, or make a new one
    if arguments.report_only or arguments.publish:
        if arguments.runs is not None or arguments.seed is not None:
            raise MonteCarloError("--runs and --seed start a new run; an existing run takes them from its run.json")
        run = read_run(arguments.out)
    else:
        runs = 300 if arguments.runs is None else arguments.runs
        if runs < 2:
            raise MonteCarloError(f"--runs {runs} gives no sigma; ask for 2 or more")
        run = run_signoff(arguments.out, runs, 0 if arguments.seed is None else arguments.seed, arguments.cores,
                          arguments.schematic)

    if arguments.publish:
        write_report(arguments.out, run, arguments.doc, "monte_carlo_", published=True)
    else:
        write_report(arguments.out, run, arguments.out, "", published=False)
    if run["signoff_status"] != 0:
        print(f"monte_carlo: FAIL signoff sim exited with {run['signoff_status']} (see the rows above)", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MonteCarloError as error:
        print(f"monte_carlo: ERROR {error}", flush=True)
        sys.exit(2)
