"""Transient step study of the block's benches."""

import argparse
import csv
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aeglay import kit  # noqa: E402

SPEC = importlib.util.spec_from_file_location("run_bench", ROOT / "scripts" / "run_bench.py")
run_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_bench)

CONFIGURATION = ROOT / "signoff" / "relaxation_clock.toml"
TRAN = re.compile(r"^\.tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+))?(?:[ \t]+(\S+))?[ \t]*$", re.IGNORECASE | re.MULTILINE)
FOLDER = re.compile(r"^(?P<corner>tt|slow|fast)(_temp_-?[0-9.]+|_sample_[0-9]+)?$")
VDD = re.compile(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"\bseed=\d+")
TEMP = re.compile(r"^\.temp\s+([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)

# How far each figure may move from the 0.1 ns run, as (kind, bound): rel in %, abs in the figure's unit
TOLERANCES = {
    "freq_mhz": ("rel", 0.05),
    "duty_error_pp": ("abs", 0.05),
    "supply_ua": ("rel", 0.1),
    "startup_us": ("rel", 1.0),
    "vce_max_v": ("abs", 0.005),
    "line_pct_per_v": ("abs", 0.05),
    "drift_pct": ("abs", 0.05),
}


class StudyError(RuntimeError):
    """A run of the study that could not be made or read."""


def nanoseconds(text):
    """Read an ngspice time such as 0.1n or 1e-10 as nanoseconds."""
    scale = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip(), re.IGNORECASE)
    if not match:
        raise StudyError(f"'{text}' is not a time")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise StudyError(f"'{text}' is not a time") from error
    suffix = match.group(2).lower()
    return value * scale[suffix] if suffix else value * 1e9


def maximum_step(text):
    """The maximum step in ns of the one .tran line of a deck, or a failure."""
    lines = TRAN.findall(text)
    if not lines:
        raise StudyError("the deck has no .tran line with a maximum step")
    if len(lines) > 1:
        raise StudyError("the deck has more than one .tran line")
    largest = lines[0][3]
    if not largest:
        raise StudyError("the deck's .tran line sets no maximum step")
    return nanoseconds(largest)


def with_step(text, step_ns):
    """The deck with its .tran print step and maximum step set to step_ns."""
    maximum_step(text)

    def replace(match):
        return f".tran {step_ns:g}n {match.group(2)} {match.group(3) or 0} {step_ns:g}n"
    return TRAN.sub(replace, text)


def benches():
    """The benches of the sign-off configuration, by name."""
    configuration = tomllib.loads(CONFIGURATION.read_text())
    return {bench["name"]: bench for bench in configuration["bench"]}


def jitter_window(command):
    """The --periods and --start of the jitter bench's command, so that the study counts as signoff does."""
    periods, start = re.search(r"--periods\s+(\d+)", command), re.search(r"--start\s+(\S+)", command)
    if not periods or not start:
        raise StudyError(f"the jitter command '{command}' gives no --periods or no --start")
    return periods.group(1), start.group(1)


def start_up_file(source):
    """The start-up file of the signoff run that a run folder belongs to."""
    init = source.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise StudyError(f"the signoff run has no start-up file {init}")
    return init


def corner_of(folder):
    match = FOLDER.match(folder.name)
    if not match:
        raise StudyError(f"{folder} is not a run folder of a corner")
    return match.group("corner")


def one_run(job):
    """Run ngspice and the bench's post script in one folder; return the figures and the CPU seconds."""
    folder, deck, post, corner, temp, vdd = job
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True,
                            text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode} in {folder}")
    try:
        run_bench.read_figures(log, [])
    except run_bench.BenchError as error:
        raise StudyError(f"{folder}: {error}") from error
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    # Measure as signoff does, with the variables it sets
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=temp, SIGNOFF_VDD=vdd)
    measured = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    (folder / "post.log").write_text(measured.stdout + measured.stderr)
    if measured.returncode != 0:
        raise StudyError(f"the post script failed in {folder}: {measured.stderr.strip()[-300:]}")
    return folder, cpu, post_figures(measured.stdout, folder)


def post_figures(text, folder):
    """The 'name = number' lines of a post script's output; a garbled number or no figure at all fails."""
    figures = {}
    for line in text.splitlines():
        match = run_bench.FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise StudyError(f"{folder}: cannot read '{line.strip()}'") from error
    if not figures:
        raise StudyError(f"the post script printed no figure in {folder}")
    return figures


def prepare(source, target, step_ns):
    """Copy one signoff run folder and set its deck's step; return the run's supply and temperature."""
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise StudyError(f"{source} holds no {name}")
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", target)
    text = (source / "run.sp").read_text()
    (target / "run.sp").write_text(with_step(text, step_ns))
    shutil.copy(start_up_file(source), target / ".spiceinit")
    vdd, temp = VDD.findall(text), TEMP.findall(text)
    if not vdd or not temp:
        raise StudyError(f"{source / 'run.sp'} sets no vdd or no .temp")
    return vdd[0], temp[0]


def prepare_jitter(source, target, step_ns, seed, command):
    """Copy the jitter transient of one signoff run with another step and seed; return its post command."""
    for name in ("jitter.sp", "header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise StudyError(f"{source} holds no {name}")
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", target)
    header = (source / "header.spice").read_text()
    if not SEED.search(header):
        raise StudyError(f"{source / 'header.spice'} sets no seed")
    (target / "header.spice").write_text(SEED.sub(f"seed={seed}", header))
    deck = with_step((source / "jitter.sp").read_text(), step_ns).replace(str(source), str(target))
    (target / "jitter.sp").write_text(deck)
    shutil.copy(start_up_file(source), target / ".spiceinit")
    stop = re.search(r"^\.param stop=(\S+)$", deck, re.MULTILINE)
    vdd, temp = VDD.findall(header), TEMP.findall(header)
    if not stop or not vdd or not temp:
        raise StudyError(f"{source} sets no stop, vdd or .temp")
    periods, start = jitter_window(command)
    post = f"python3 -m aeglay.measure jitter --until {stop.group(1)} --start {start} --periods {periods}"
    return post, vdd[0], temp[0]


# Choice of a step

def delta(figure, value, reference):
    """Change of a figure from the reference run, in the unit of its tolerance."""
    kind, _ = TOLERANCES[figure]
    if kind == "rel":
        if reference == 0:
            raise StudyError(f"{figure} of the reference run is 0, so no relative change is defined")
        return 100 * (value - reference) / reference
    return value - reference


def holds(figure, value, reference):
    kind, bound = TOLERANCES[figure]
    return abs(delta(figure, value, reference)) <= bound


def largest_step(rows, reference_step=0.1):
    """The largest step at which every figure of every point stays within its tolerance of the reference.

    rows hold point, step_ns and the figures. A step that holds only with a smaller step failing is
    not taken, because a figure that moves and comes back is not understood.
    """
    points = sorted({row["point"] for row in rows})
    steps = sorted({row["step_ns"] for row in rows})
    if reference_step not in steps:
        raise StudyError(f"no run at the reference step of {reference_step:g} ns")
    table = {(row["point"], row["step_ns"]): row["figures"] for row in rows}
    chosen = reference_step
    for step in steps:
        if step <= reference_step:
            continue
        for point in points:
            if (point, reference_step) not in table or (point, step) not in table:
                raise StudyError(f"{point} has no run at {reference_step:g} ns and {step:g} ns")
            reference = table[(point, reference_step)]
            for figure in TOLERANCES:
                if figure not in reference:
                    continue
                if figure not in table[(point, step)]:
                    raise StudyError(f"{point} at {step:g} ns printed no {figure}")
                if not holds(figure, table[(point, step)][figure], reference[figure]):
                    return chosen
        chosen = step
    return chosen


def jitter_holds(rows, step, reference_step=0.1):
    """Whether every seed's jitter at a step lies within the spread of the seeds at the reference step.

    rows hold seed, step_ns and jitter_pct. Returns the spread, the largest change and the verdict.
    """
    at = {(row["seed"], row["step_ns"]): row["jitter_pct"] for row in rows}
    seeds = sorted({row["seed"] for row in rows})
    if len(seeds) < 2:
        raise StudyError("the jitter needs two seeds at the reference step for a spread")
    missing = [seed for seed in seeds if (seed, reference_step) not in at or (seed, step) not in at]
    if missing:
        raise StudyError(f"seed {missing[0]} has no jitter run at {reference_step:g} ns and {step:g} ns")
    reference = [at[(seed, reference_step)] for seed in seeds]
    spread = max(reference) - min(reference)
    change = max(abs(at[(seed, step)] - at[(seed, reference_step)]) for seed in seeds)
    return spread, change, change <= spread


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run signoff's decks again at other maximum steps.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "relaxation_clock",
                        help="the signoff run folder whose decks are run again")
    parser.add_argument("--benches", default="oscillation")
    parser.add_argument("--points", default="tt_temp_27,slow_temp_85,fast_temp_-40")
    parser.add_argument("--steps", default="0.1,0.2,0.3", help="maximum steps in ns")
    parser.add_argument("--seeds", default="1", help="seeds of the jitter bench's noise")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "step_study")
    parser.add_argument("--csv", type=Path, help="table of CPU seconds and figures")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    decks = benches()
    steps = [float(step) for step in arguments.steps.split(",")]
    jobs = []
    for bench in arguments.benches.split(","):
        if bench == "jitter":
            for point in arguments.points.split(","):
                source = arguments.run / "spec" / "jitter" / point
                for seed in arguments.seeds.split(","):
                    for step in steps:
                        target = arguments.out / f"jitter_seed_{seed}" / point / f"step_{step:g}"
                        post, vdd, temp = prepare_jitter(source, target, step, seed, decks["jitter"]["command"])
                        jobs.append((target, "jitter.sp", post, corner_of(source), temp, vdd))
                        print(f"step_study: prepared {target.relative_to(arguments.out)}", flush=True)
            continue
        if "deck" not in decks.get(bench, {}):
            raise StudyError(f"signoff/relaxation_clock.toml has no deck bench {bench}")
        for point in arguments.points.split(","):
            source = arguments.run / "spec" / bench / point
            corner = corner_of(source)
            for step in steps:
                target = arguments.out / bench / point / f"step_{step:g}"
                vdd, temp = prepare(source, target, step)
                jobs.append((target, "run.sp", decks[bench]["post"], corner, temp, vdd))
                print(f"step_study: prepared {target.relative_to(arguments.out)}", flush=True)

    # Runs, one ngspice thread each
    results = []
    failed = False
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for job, future in [(job, pool.submit(one_run, job)) for job in jobs]:
            try:
                folder, cpu, figures = future.result()
            except StudyError as error:
                print(f"step_study: FAIL {error}", flush=True)
                failed = True
                continue
            bench, point, step = folder.parts[-3], folder.parts[-2], float(folder.name[len("step_"):])
            results.append({"bench": bench, "point": point, "step_ns": step, "cpu_s": cpu, "figures": figures})
            print(f"step_study: {bench} {point} {step:g} ns {cpu:.1f} CPU s: "
                  + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()), flush=True)
    if failed:
        return 1

    # Jitter against the spread of its seeds
    jitter = [{"seed": row["bench"][len("jitter_seed_"):], "step_ns": row["step_ns"],
               "jitter_pct": row["figures"]["jitter_pct"]} for row in results if row["bench"].startswith("jitter_seed_")]
    for step in sorted({row["step_ns"] for row in jitter} - {steps[0]}):
        spread, change, verdict = jitter_holds(jitter, step, steps[0])
        print(f"step_study: jitter at {step:g} ns moves by up to {change:.5f} pp against a spread of {spread:.5f} pp "
              f"between the seeds at {steps[0]:g} ns: {'holds' if verdict else 'does not hold'}", flush=True)

    # Changes from the reference step
    for bench in sorted({row["bench"] for row in results if not row["bench"].startswith("jitter_seed_")}):
        rows = [row for row in results if row["bench"] == bench]
        for row in rows:
            reference = next(other for other in rows if other["point"] == row["point"] and other["step_ns"] == steps[0])
            changes = [f"{figure} {delta(figure, value, reference['figures'][figure]):+.4f}"
                       for figure, value in row["figures"].items()
                       if figure in TOLERANCES]
            print(f"step_study: {bench} {row['point']} {row['step_ns']:g} ns against {steps[0]:g} ns: "
                  + ", ".join(changes), flush=True)
        print(f"step_study: {bench}: largest step that holds {largest_step(rows, steps[0]):g} ns", flush=True)

    if arguments.csv:
        figures = sorted({name for row in results for name in row["figures"]})
        with open(arguments.csv, "w", newline="") as handle:
            handle.write(f"# Written by scripts/step_study.py from {arguments.run}\n")
            writer = csv.writer(handle)
            writer.writerow(["bench", "point", "step_ns", "cpu_s"] + figures)
            for row in sorted(results, key=lambda row: (row["bench"], row["point"], row["step_ns"])):
                writer.writerow([row["bench"], row["point"], f"{row['step_ns']:g}", f"{row['cpu_s']:.2f}"]
                                + [f"{row['figures'][name]:.6g}" if name in row["figures"] else ""
                                   for name in figures])
        print(f"step_study: wrote {arguments.csv}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, kit.KitError) as error:
        print(f"step_study: ERROR {error}", flush=True)
        sys.exit(2)
