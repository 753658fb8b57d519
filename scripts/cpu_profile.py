"""CPU time of a CI run by bench and fault."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
POLL_S = 0.1
COVERAGE = 0.05          # largest share of the run's CPU time that the table may miss or add

# Steps of .ci/run, by a word of the command line of the process that runs them
STEPS = (
    ("venv", re.compile(r"pip install|-m venv")),
    ("tests", re.compile(r"-m pytest")),
    ("check-matching", re.compile(r"aeglay\.checks\.matching")),
    ("check-fill", re.compile(r"aeglay\.checks\.fill")),
    ("check-plane", re.compile(r"aeglay\.checks\.plane")),
    ("layouts and netlists", re.compile(r"build_layout\.py|build_netlist\.py|layout/fill\.py")),
    ("klayout-pex", re.compile(r"aeglay\.extract\.")),
)
FAULT = re.compile(r"/faults/([A-Za-z0-9_]+)/")
BENCH = re.compile(r"/spec/([A-Za-z0-9_]+)/")
UNSEEN = "reaped by the root, in no sample"
COPY = re.compile(r"(/var/tmp/signoff-[A-Za-z0-9_]+)/")


class ProfileError(RuntimeError):
    """A profile that could not be recorded or read."""


# Recording

def read_stat(pid):
    """One process's parent, start, name and CPU seconds, or None once it is gone."""
    try:
        stat = (Path("/proc") / str(pid) / "stat").read_text()
    except OSError:
        return None
    # Split after the name, which may hold spaces and brackets
    fields = stat[stat.rindex(")") + 2:].split()
    return {"ppid": int(fields[1]), "start": int(fields[19]), "name": stat[stat.index("(") + 1:stat.rindex(")")],
            "cpu": (int(fields[11]) + int(fields[12])) / TICK, "children_cpu": (int(fields[13]) + int(fields[14])) / TICK}


def read_details(pid):
    """One process's command line, folder and SIGNOFF_DIR, or None once it is gone."""
    base = Path("/proc") / str(pid)
    try:
        command = (base / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
        folder = os.readlink(base / "cwd")
        environment = (base / "environ").read_bytes().split(b"\0")
    except OSError:
        return None
    signoff_dir = next((item[len(b"SIGNOFF_DIR="):].decode(errors="replace") for item in environment
                        if item.startswith(b"SIGNOFF_DIR=")), "")
    return {"command": command[:400], "folder": folder, "signoff_dir": signoff_dir}


def record(command, out):
    """Run a command and sample every process under it until it ends."""
    started = time.time()
    child = subprocess.Popen(command)
    known = {}          # (pid, start) -> last sample
    members = {child.pid}
    status = None
    while status is None:
        for entry in os.listdir("/proc"):
            if not entry.isdigit():
                continue
            pid = int(entry)
            sample = read_stat(pid)
            if sample is None or (pid not in members and sample["ppid"] not in members):
                continue
            members.add(pid)
            key = (pid, sample["start"])
            # Read the command again until it settles, because a forked child execs after it is first seen
            details = read_details(pid)
            if details is not None:
                sample.update(details)
            known[key] = {"command": "", "folder": "", "signoff_dir": "", **known.get(key, {}), **sample, "pid": pid}
        # Drop ids of processes that are gone, so that a reused id is not taken for a member
        members = {pid for pid in members if Path(f"/proc/{pid}").exists()} | {child.pid}
        finished, status_word, usage = os.wait4(child.pid, os.WNOHANG)
        if finished:
            status = os.waitstatus_to_exitcode(status_word)
            break
        time.sleep(POLL_S)
    profile = {"command": command, "exit": status, "wall_s": time.time() - started,
               "cpu_s": usage.ru_utime + usage.ru_stime, "user_s": usage.ru_utime, "system_s": usage.ru_stime,
               "poll_s": POLL_S, "root": child.pid, "processes": list(known.values())}
    Path(out).write_text(json.dumps(profile, indent=1) + "\n")
    print(f"cpu_profile: {len(known)} processes, {profile['cpu_s']:.0f} CPU s in {profile['wall_s']:.0f} s, "
          f"exit {status}, written to {out}", flush=True)
    return status


# Attribution

def copies(run_folder):
    """Map each scratch copy of signoff's faults to the fault that it holds, from the faults' .cmd files."""
    found = {}
    for path in sorted(Path(run_folder, "faults").glob("*/*.cmd")):
        match = COPY.search(path.read_text())
        if match:
            found[match.group(1)] = path.parent.name
    for path in sorted(Path(run_folder, "faults").glob("clean-*.log.cmd")):
        match = COPY.search(path.read_text())
        if match:
            found[match.group(1)] = "clean copy"
    return found


def path_item(process, scratch):
    """The bench, fault or sign-off check whose folder a process names, or None."""
    text = " ".join((process["command"], process["folder"] + "/", process["signoff_dir"] + "/"))
    fault = FAULT.search(text)
    if fault:
        return f"fault {fault.group(1)}"
    copy = COPY.search(text)
    if copy:
        return f"fault {scratch.get(copy.group(1), 'in an unknown copy')}"
    bench = BENCH.search(text)
    if bench:
        return f"bench {bench.group(1)}"
    if "/signoff/" in text:
        if "/drc/" in text:
            return "drc"
        if "/cells/" in text:
            return "lvs and pex"
    return None


def step_item(process):
    """The step of .ci/run that a process's command line names, or None."""
    for name, pattern in STEPS:
        if pattern.search(process["command"]):
            return name
    if re.search(r"\bsignoff\b.* run ", process["command"]):
        return "signoff itself"
    return None


def attribute(profile, run_folder):
    """CPU seconds and ngspice runs of every item."""
    processes = profile.get("processes")
    if not processes or "cpu_s" not in profile:
        raise ProfileError("the profile holds no processes or no total")
    scratch = copies(run_folder)
    by_pid = {}
    for process in sorted(processes, key=lambda process: process["start"]):
        by_pid.setdefault(process["pid"], []).append(process)

    def latest_parent(process):
        # Take the latest process of the parent's id that started before this one
        candidates = [other for other in by_pid.get(process["ppid"], []) if other["start"] <= process["start"]]
        return candidates[-1] if candidates else None

    parents = {id(process): latest_parent(process) for process in processes}

    def parent(process):
        return parents[id(process)]

    items, runs = defaultdict(float), defaultdict(int)
    below = defaultdict(list)
    for process in processes:
        above = parent(process)
        if above is not None:
            below[id(above)].append(process)

    # Take a subtree's CPU from its samples where a parent's count of reaped children was read too early
    subtree = {}

    def total(process):
        if id(process) not in subtree:
            seen = sum(total(child) for child in below[id(process)])
            subtree[id(process)] = process["cpu"] + max(process["children_cpu"], seen)
        return subtree[id(process)]
    children = {id(process): sum(total(child) for child in below[id(process)]) for process in processes}
    for process in processes:
        chain = [process]
        while parent(chain[-1]) is not None:
            chain.append(parent(chain[-1]))
        # A folder names the item first; else the outermost step, so that a test's layout counts as a test
        item = next((found for found in (path_item(member, scratch) for member in chain) if found), None)
        if item is None:
            item = next((found for found in (step_item(member) for member in reversed(chain)) if found), "other")
        # Count what reaped children used that no sample saw
        unseen = max(0.0, process["children_cpu"] - children[id(process)])
        # Keep what the root reaped unseen apart, because it would make the sum equal the total by construction
        if process["pid"] == profile.get("root") and parent(process) is None:
            if unseen:
                items[UNSEEN] += unseen
            unseen = 0.0
        items[item] += process["cpu"] + unseen
        if process["name"] == "ngspice":
            runs[item] += 1
    return dict(items), dict(runs)


def table(profile, run_folder):
    items, runs = attribute(profile, run_folder)
    total = profile["cpu_s"]
    unseen = items.pop(UNSEEN, 0.0)
    counted = sum(items.values())
    order = [name for name, _ in STEPS] + ["drc", "lvs and pex"]
    rows = sorted(items, key=lambda name: (name.startswith("fault"), name.startswith("bench"),
                                            order.index(name) if name in order else len(order), name))
    lines = ["| item | ngspice runs | CPU s |", "|---|---|---|"]
    lines += [f"| {name} | {runs.get(name, 0)} | {items[name]:.1f} |" for name in rows]
    lines.append(f"| sum of the items | {sum(runs.values())} | {counted:.1f} |")
    lines.append(f"| {UNSEEN} | | {unseen:.1f} |")
    lines.append(f"| the run, from its own accounting | | {total:.1f} |")
    share = abs(counted - total) / total if total else float("inf")
    return "\n".join(lines), share


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the CPU time of a command's processes, or tabulate it.")
    commands = parser.add_subparsers(dest="action", required=True)
    recording = commands.add_parser("record")
    recording.add_argument("--out", type=Path, required=True)
    recording.add_argument("command", nargs=argparse.REMAINDER)
    tabulating = commands.add_parser("table")
    tabulating.add_argument("profile", type=Path)
    tabulating.add_argument("--run", type=Path, required=True, help="the signoff run folder of the profiled run")
    arguments = parser.parse_args(argv)

    if arguments.action == "record":
        command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
        if not command:
            raise ProfileError("no command to run")
        return record(command, arguments.out)

    try:
        profile = json.loads(arguments.profile.read_text())
    except (OSError, ValueError) as error:
        raise ProfileError(f"cannot read the profile {arguments.profile}: {error}") from error
    if not Path(arguments.run, "faults").is_dir():
        raise ProfileError(f"{arguments.run} holds no faults folder of a signoff run")
    text, share = table(profile, arguments.run)
    print(text)
    print(f"cpu_profile: the items sum to within {100 * share:.1f} % of the run (limit {100 * COVERAGE:.0f} %)")
    return 0 if share <= COVERAGE else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ProfileError as error:
        print(f"cpu_profile: ERROR {error}", flush=True)
        sys.exit(2)
