"""Datasheet plots of the relaxation clock."""

import argparse
import csv
import json
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import monte_carlo  # noqa: E402
from monte_carlo import MonteCarloError, pyplot, save  # noqa: E402

ROOT = monte_carlo.ROOT
WHERE = re.compile(r"^(\w+) temp=(-?\d+(?:\.\d*)?)$")
COLOURS = {"tt": "#4c72b0", "slow": "#55a868", "fast": "#dd8452"}


def read_frequencies(table, corners, temps):
    """freq_mhz of the frequency row at every corner and temperature, from signoff's values.csv."""
    table = Path(table)
    if not table.is_file():
        raise MonteCarloError(f"there is no {table}")
    found = {}
    netlists = set()
    with open(table, newline="") as stream:
        for number, entry in enumerate(csv.DictReader(stream), start=2):
            if entry.get("row") != "frequency":
                continue
            match = WHERE.match(entry.get("where") or "")
            if not match:
                raise MonteCarloError(f"{table}:{number}: cannot read the point '{entry.get('where')}'")
            corner, temp = match.group(1), float(match.group(2))
            try:
                value = float(entry.get("value") or "")
            except ValueError:
                raise MonteCarloError(f"{table}:{number}: '{entry.get('value')}' is not a number") from None
            if not math.isfinite(value):
                raise MonteCarloError(f"{table}:{number}: '{entry.get('value')}' is not a finite number")
            if (corner, temp) in found:
                raise MonteCarloError(f"{table}:{number}: {corner} at {temp:g} C appears twice")
            found[(corner, temp)] = value
            netlists.add(entry.get("netlist") or "unknown")
    missing = [f"{corner} {temp:g} C" for corner in corners for temp in temps if (corner, temp) not in found]
    if missing:
        raise MonteCarloError(f"{table} has no frequency at {', '.join(missing)}")
    return {corner: [found[(corner, temp)] for temp in temps] for corner in corners}, sorted(netlists)


def netlists(table, name):
    """The netlists (schematic or layout) on which signoff measured a row."""
    with open(table, newline="") as stream:
        found = sorted({entry.get("netlist") or "unknown" for entry in csv.DictReader(stream) if entry.get("row") == name})
    if not found:
        raise MonteCarloError(f"{table} holds no {name} row")
    return found


def source(folder):
    """A line that names the run behind a plot: folder, signoff version and the time values.csv was written."""
    report = Path(folder) / "report.json"
    version = ""
    if report.is_file():
        try:
            version = f"signoff {json.loads(report.read_text()).get('version', '?')} "
        except json.JSONDecodeError:
            version = ""
    written = datetime.fromtimestamp((Path(folder) / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    return f"{version}run in {monte_carlo.shown(folder)}, values.csv written {written:%Y-%m-%d %H:%M} UTC"


def frequency_plot(folder, path):
    limits = monte_carlo.limits()
    frequency = monte_carlo.limits_row(limits, "frequency")
    corners = [corner["name"] for corner in limits.get("corner", [])]
    temps = [float(temp) for temp in frequency.get("at", {}).get("temp", [])]
    if not corners or not temps or "min" not in frequency or "max" not in frequency:
        raise MonteCarloError(f"{monte_carlo.LIMITS} lacks the corners, temperatures or limits of the frequency row")
    values, netlists = read_frequencies(Path(folder) / "spec" / "values.csv", corners, temps)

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
    axes.set_title(f"Frequency against temperature at each corner ({', '.join(netlists)})", fontsize=10)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (MHz)")
    axes.legend(fontsize=8, loc="upper center", bbox_to_anchor=(0.5, 0.8), ncol=len(corners) + 1)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, source(folder), fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, "plots")
    for corner in corners:
        print(f"plots: {corner}: " + ", ".join(f"{value:.4f} MHz at {temp:g} C"
                                                 for temp, value in zip(temps, values[corner])), flush=True)


def duty_plot(folder, path, count, seed):
    samples = monte_carlo.read_samples(folder, seed, count)
    duty = monte_carlo.spread(samples, "duty_error_pp", centre=0.0)
    low, high = monte_carlo.duty_limits()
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
    save(figure, path, "plots")
    print(f"plots: duty_error_pp mean {duty.mean:.4f} pp, sigma {duty.sigma:.4f} pp, mean +- 3 sigma "
          f"{duty.low:.4f} to {duty.high:.4f} pp, worst sample {duty.worst.number} at "
          f"{duty.worst.duty_error_pp:.4f} pp", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run folder.")
    parser.add_argument("folder", type=Path, nargs="?", default=monte_carlo.SIGNOFF_RUN)
    parser.add_argument("--samples", type=int, help="Monte Carlo samples of the run (default: the duty_mismatch row's)")
    parser.add_argument("--seed", type=int, default=0, help="signoff's seed of the run's samples")
    parser.add_argument("--output", type=Path, default=monte_carlo.DOC)
    arguments = parser.parse_args(argv)

    count = arguments.samples or monte_carlo.limits_row(monte_carlo.limits(), "duty_mismatch").get("samples")
    if not isinstance(count, int):
        raise MonteCarloError("the duty_mismatch row names no sample count; give --samples")
    print(f"plots: reading {arguments.folder}", flush=True)
    arguments.output.mkdir(parents=True, exist_ok=True)
    frequency_plot(arguments.folder, arguments.output / "frequency_temperature.png")
    duty_plot(arguments.folder, arguments.output / "duty_samples.png", count, arguments.seed)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MonteCarloError as error:
        print(f"plots: ERROR {error}", flush=True)
        sys.exit(2)
