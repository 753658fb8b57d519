# CPU profile of a CI run
import importlib.util
import json
import sys

import pytest

from conftest import ROOT, progress

SPEC = importlib.util.spec_from_file_location("cpu_profile", ROOT / "scripts" / "cpu_profile.py")
cpu_profile = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_profile)


def process(pid, ppid, cpu, command="", folder="/work/main", signoff_dir="", name="python3", children_cpu=0.0,
            start=None):
    return {"pid": pid, "ppid": ppid, "start": start if start is not None else pid, "name": name, "cpu": cpu,
            "children_cpu": children_cpu, "command": command, "folder": folder, "signoff_dir": signoff_dir}


@pytest.fixture
def run_folder(tmp_path):
    """A signoff run folder whose fault tail_widened was built in the copy /var/tmp/signoff-abc."""
    fault = tmp_path / "faults" / "tail_widened"
    fault.mkdir(parents=True)
    (fault / "build.log.cmd").write_text("cd /var/tmp/signoff-abc/main && bash -eo pipefail -c 'make'\n")
    (tmp_path / "faults" / "clean-1f.log.cmd").write_text("cd /var/tmp/signoff-def/main && bash -c check\n")
    return tmp_path


def ci_profile(total):
    spec = "/work/main/build/signoff/relaxation_clock/spec/oscillation/tt_temp_27"
    return {"cpu_s": total, "root": 1, "processes": [
        process(1, 0, 1.0, "bash .ci/run"),
        process(2, 1, 5.0, "build/venv/bin/python -m pytest -v -s", children_cpu=4.0),
        process(3, 2, 3.0, "klayout -zz -r scripts/build_layout.py"),
        process(4, 1, 2.0, "/opt/eda/bin/python3 -c ... /opt/signoff run signoff/relaxation_clock.toml"),
        process(5, 4, 20.0, f"ngspice -b {spec}/run.sp", folder=spec, name="ngspice"),
        process(6, 4, 1.0, "bash -c python3 -m aeglay.measure oscillation", signoff_dir=spec),
        process(7, 4, 8.0, "bash -eo pipefail -c make", folder="/var/tmp/signoff-abc/main"),
        process(8, 4, 10.0, "ngspice -b /work/main/build/signoff/relaxation_clock/faults/tail_widened/run/spec/"
                "oscillation/tt_sample_1/run.sp", name="ngspice"),
        process(9, 4, 0.5, "bash -c check", folder="/var/tmp/signoff-def/main"),
    ]}


# Attribution

def test_items_by_path_copy_and_parent(run_folder):
    items, runs = cpu_profile.attribute(ci_profile(51.5), run_folder)
    progress(", ".join(f"{name} {value:g}" for name, value in sorted(items.items())))
    assert items == {"other": 1.0, "tests": 9.0, "signoff itself": 2.0, "bench oscillation": 21.0,
                     "fault tail_widened": 18.0, "fault clean copy": 0.5}
    assert runs == {"bench oscillation": 1, "fault tail_widened": 1}


def test_klayout_pex_step(run_folder):
    progress("extraction and re-simulation of make check-kpex")
    profile = {"cpu_s": 32.0, "root": 1, "processes": [
        process(1, 0, 1.0, "bash .ci/run"),
        process(2, 1, 1.0, "build/venv/bin/python -m aeglay.extract.klayout_pex build/gds/relaxation_clock.gds"),
        process(3, 2, 25.0, "build/kpex-venv/bin/python build/kpex-venv/bin/kpex extract --pdk ihp_sg13g2"),
        process(4, 1, 0.5, "build/venv/bin/python -m aeglay.extract.resimulate --corners tt --judge"),
        process(5, 4, 4.5, "ngspice -b run.sp", folder="/work/main/build/kpex/oscillation/tt_27", name="ngspice"),
    ]}
    items, _ = cpu_profile.attribute(profile, run_folder)
    assert items == {"other": 1.0, "klayout-pex": 31.0}


def test_root_reaps_what_no_sample_saw(run_folder):
    profile = ci_profile(60.0)
    profile["processes"][0]["children_cpu"] = 59.0
    items, _ = cpu_profile.attribute(profile, run_folder)
    progress(f"root reaped {items[cpu_profile.UNSEEN]:g} s unseen")
    assert items[cpu_profile.UNSEEN] == 8.5
    text, share = cpu_profile.table(profile, run_folder)
    assert abs(share - 8.5 / 60.0) < 1e-9 and f"| {cpu_profile.UNSEEN} | | 8.5 |" in text


def test_unseen_children_count_with_their_parent(run_folder):
    profile = ci_profile(51.5)
    # Let the test run reap 6 s of children where only 4 s were seen
    profile["processes"][1]["children_cpu"] = 6.0
    items, _ = cpu_profile.attribute(profile, run_folder)
    progress(f"tests with 2 s of unseen children: {items['tests']:g} s")
    assert items["tests"] == 11.0


def test_parent_is_the_one_alive_at_the_start(run_folder):
    profile = ci_profile(51.5)
    # A reused id: the later process 3 starts after the child that names it as parent
    profile["processes"].append(process(3, 1, 0.0, "bash -c 'python -m aeglay.checks.fill'", start=100))
    profile["processes"].append(process(11, 3, 4.0, "python3 -c work", start=50))
    items, _ = cpu_profile.attribute(profile, run_folder)
    progress(f"child of the first process 3 goes to {'tests' if items['tests'] == 12.0 else 'another item'}")
    # The test run's 4 s of reaped children were read before process 11 ended, so its samples count
    assert items["tests"] == 12.0


# Coverage of the run

def test_sum_just_inside_and_just_past_the_limit(run_folder):
    counted = 51.5
    for total, inside in ((counted / 1.049, True), (counted / 1.051, False), (counted / 0.951, True),
                          (counted / 0.949, False)):
        _, share = cpu_profile.table(ci_profile(total), run_folder)
        progress(f"items {counted} s against a run of {total:.2f} s: {100 * share:.2f} %")
        assert (share <= cpu_profile.COVERAGE) == inside


def test_table_command_fails_past_the_limit(run_folder, tmp_path):
    path = tmp_path / "profile.json"
    path.write_text(json.dumps(ci_profile(60.0)))
    assert cpu_profile.main(["table", str(path), "--run", str(run_folder)]) == 1
    path.write_text(json.dumps(ci_profile(51.5)))
    assert cpu_profile.main(["table", str(path), "--run", str(run_folder)]) == 0


@pytest.mark.parametrize("text", ["", "{", json.dumps({"cpu_s": 10.0}), json.dumps({"processes": []})])
def test_missing_or_garbled_profile_fails(run_folder, tmp_path, text):
    path = tmp_path / "profile.json"
    if text:
        path.write_text(text)
    progress(f"profile '{text[:30]}'")
    with pytest.raises(cpu_profile.ProfileError):
        cpu_profile.main(["table", str(path), "--run", str(run_folder)])


def test_run_folder_without_faults_fails(tmp_path):
    path = tmp_path / "profile.json"
    path.write_text(json.dumps(ci_profile(51.5)))
    with pytest.raises(cpu_profile.ProfileError, match="no faults folder"):
        cpu_profile.main(["table", str(path), "--run", str(tmp_path)])


# Recording against the operating system's own count

def test_recorded_busy_child_matches_its_rusage(tmp_path):
    out = tmp_path / "profile.json"
    busy = "import time\nend = time.process_time() + 1.0\nwhile time.process_time() < end: pass\n"
    assert cpu_profile.main(["record", "--out", str(out), "--", sys.executable, "-c", busy]) == 0
    profile = json.loads(out.read_text())
    seen = sum(item["cpu"] for item in profile["processes"])
    progress(f"sampled {seen:.2f} CPU s against {profile['cpu_s']:.2f} s from wait4")
    assert 0.9 <= profile["cpu_s"] <= 1.5
    assert abs(seen - profile["cpu_s"]) <= 0.15
