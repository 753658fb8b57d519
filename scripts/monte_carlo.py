"""Monte Carlo runs of the relaxation clock."""

import argparse
import json
import os
import resource
import shlex
import shutil
import subprocess
import sys
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aeglay import reports  # noqa: E402
from aeglay.reports import BENCH, CORNER, ReportError  # noqa: E402

CONFIG = reports.shown(reports.CONFIG)


# Run

def git_state():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise ReportError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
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
    if Path(out).resolve() == reports.SIGNOFF_RUN.resolve():
        raise ReportError(f"{out} holds the last signoff run, which signoff sim would empty; choose another folder")
    signoff = shutil.which("signoff")
    if not signoff:
        raise ReportError("signoff is not on PATH")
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
        raise ReportError(f"there is no {path}, so {folder} was not written by this script")
    try:
        run = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not readable: {error}") from None
    missing = [key for key in ("samples", "seed", "started", "commit", "signoff_status") if key not in run]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return run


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
    parser.add_argument("--doc", type=Path, default=reports.DOC, help="folder that --publish writes to (default doc)")
    arguments = parser.parse_args(argv)

    # Read an existing run, or make a new one
    if arguments.report_only or arguments.publish:
        if arguments.runs is not None or arguments.seed is not None:
            raise ReportError("--runs and --seed start a new run; an existing run takes them from its run.json")
        run = read_run(arguments.out)
    else:
        runs = 300 if arguments.runs is None else arguments.runs
        if runs < 2:
            raise ReportError(f"--runs {runs} gives no sigma; ask for 2 or more")
        run = run_signoff(arguments.out, runs, 0 if arguments.seed is None else arguments.seed, arguments.cores,
                          arguments.schematic)

    if arguments.publish:
        reports.write_report(arguments.out, run, arguments.doc, "monte_carlo_", published=True)
    else:
        reports.write_report(arguments.out, run, arguments.out, "", published=False)
    if run["signoff_status"] != 0:
        print(f"monte_carlo: FAIL signoff sim exited with {run['signoff_status']} (see the rows above)", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"monte_carlo: ERROR {error}", flush=True)
        sys.exit(2)
