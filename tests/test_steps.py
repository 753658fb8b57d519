# Transient steps of the decks
import importlib.util
import re

import pytest

from conftest import ROOT, progress

SPEC = importlib.util.spec_from_file_location("step_study", ROOT / "scripts" / "step_study.py")
step_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(step_study)

GUIDE = ROOT / "doc" / "benches.md"
HEADING = "### Maximum step of each deck"
ROW = re.compile(r"^\|\s*`([^`]+\.sp)`\s*\|\s*([^|]+?)\s*\|")
DECK = "Bench\nvdd VDD 0 2.5\n.tran 0.2n 1.8u 0 0.2n\n.end\n"


def recorded_steps(text):
    """The maximum step recorded for each deck in the guide's table, as written."""
    if HEADING not in text:
        raise step_study.StudyError(f"the guide has no section '{HEADING}'")
    section = text.split(HEADING, 1)[1].split("\n#", 1)[0]
    steps = {}
    for line in section.splitlines():
        match = ROW.match(line)
        if match:
            if match.group(1) in steps:
                raise step_study.StudyError(f"{match.group(1)} is recorded twice")
            steps[match.group(1)] = match.group(2)
    if not steps:
        raise step_study.StudyError("the guide's step table lists no deck")
    return steps


def deck_step(text):
    """The deck's maximum step in ns, or the parameter that sets it."""
    try:
        return step_study.maximum_step(text)
    except step_study.StudyError as error:
        parameter = re.search(r"^\.tran\s+\S+\s+\S+\s+\S+\s+(\{\w+\})\s*$", text, re.MULTILINE)
        if parameter:
            return parameter.group(1)
        raise error


def same_step(recorded, found):
    if isinstance(found, str):
        return recorded == found
    return abs(float(recorded) - found) < 1e-9


def check_decks(recorded, decks):
    """Name every deck whose maximum step differs from the record, or that the record lacks."""
    problems = []
    for name, text in decks.items():
        if name not in recorded:
            problems.append(f"{name} has no recorded step")
            continue
        try:
            found = deck_step(text)
        except step_study.StudyError as error:
            problems.append(f"{name}: {error}")
            continue
        if not same_step(recorded[name], found):
            problems.append(f"{name} steps at {found} ns, the record says {recorded[name]}")
    return problems


def transient_decks():
    """Every deck of benches/ and tests/cases/ that holds a .tran line, by its path in the repository."""
    decks = {}
    for folder in ("benches", "tests/cases"):
        for path in sorted((ROOT / folder).glob("*.sp")):
            text = path.read_text()
            if re.search(r"^\.tran\b", text, re.MULTILINE | re.IGNORECASE):
                decks[str(path.relative_to(ROOT))] = text
    return decks


# Decks against the record

def test_every_deck_steps_as_recorded():
    recorded = recorded_steps(GUIDE.read_text())
    decks = transient_decks()
    progress(f"{len(decks)} decks with a .tran line, {len(recorded)} recorded")
    assert check_decks(recorded, decks) == []
    assert sorted(recorded) == sorted(decks), "the record lists a deck that has no .tran line or is gone"


def test_deck_with_another_step_fails():
    progress("deck at 0.2 ns recorded at 0.1 ns, and one at 0.1 ns recorded at 0.2 ns")
    assert check_decks({"bench.sp": "0.1"}, {"bench.sp": DECK}) == ["bench.sp steps at 0.2 ns, the record says 0.1"]
    slower = DECK.replace("0.2n", "0.1n")
    assert check_decks({"bench.sp": "0.2"}, {"bench.sp": slower}) == ["bench.sp steps at 0.1 ns, the record says 0.2"]
    assert check_decks({"bench.sp": "0.2"}, {"bench.sp": DECK}) == []


def test_deck_missing_from_the_record_fails():
    progress("deck that the record lacks")
    assert check_decks({"other.sp": "0.2"}, {"bench.sp": DECK}) == ["bench.sp has no recorded step"]


def test_deck_without_tran_fails():
    progress("deck without .tran")
    problems = check_decks({"bench.sp": "0.2"}, {"bench.sp": "Bench\nvdd VDD 0 2.5\n.op\n.end\n"})
    assert problems == ["bench.sp: the deck has no .tran line with a maximum step"]


def test_tran_without_maximum_step_fails():
    progress(".tran without a maximum step")
    with pytest.raises(step_study.StudyError, match="no maximum step"):
        deck_step("Bench\n.tran 0.1n 10n\n.end\n")


def test_garbled_step_fails():
    progress(".tran with a garbled maximum step")
    with pytest.raises(step_study.StudyError, match="not a time"):
        deck_step("Bench\n.tran 0.1n 10n 0 0.1q\n.end\n")


def test_guide_without_table_fails():
    progress("guide without the step section")
    with pytest.raises(step_study.StudyError, match="no section"):
        recorded_steps("# Benches\n\nNo table here.\n")


# Choice of the step

def rows(figures_by_step, point="tt_temp_27"):
    return [{"point": point, "step_ns": step, "figures": figures} for step, figures in figures_by_step.items()]


REFERENCE = {"freq_mhz": 10.0, "duty_error_pp": 0.5, "supply_ua": 100.0}


@pytest.mark.parametrize("figure, inside, outside", [
    ("freq_mhz", 10.0049, 10.0051),
    ("duty_error_pp", 0.549, 0.551),
    ("supply_ua", 100.099, 100.101),
])
def test_step_just_past_each_tolerance_is_not_taken(figure, inside, outside):
    progress(f"{figure} at {inside} and {outside} against {REFERENCE[figure]}")
    assert step_study.largest_step(rows({0.1: REFERENCE, 0.2: {**REFERENCE, figure: inside}})) == 0.2
    assert step_study.largest_step(rows({0.1: REFERENCE, 0.2: {**REFERENCE, figure: outside}})) == 0.1
    # Fall below the reference as far
    below = 2 * REFERENCE[figure] - outside
    assert step_study.largest_step(rows({0.1: REFERENCE, 0.2: {**REFERENCE, figure: below}})) == 0.1


@pytest.mark.parametrize("figure, inside, outside", [
    ("startup_us", 1.0099, 1.0101), ("vce_max_v", 2.0049, 2.0051), ("line_pct_per_v", 1.049, 1.051),
    ("drift_pct", 1.049, 1.051),
])
def test_bench_figures_just_past_their_tolerance(figure, inside, outside):
    reference = {"startup_us": 1.0, "vce_max_v": 2.0, "line_pct_per_v": 1.0, "drift_pct": 1.0}[figure]
    progress(f"{figure} at {inside} and {outside} against {reference}")
    assert step_study.holds(figure, inside, reference)
    assert not step_study.holds(figure, outside, reference)


def test_worst_point_decides_in_either_order():
    good, bad = {**REFERENCE}, {**REFERENCE, "freq_mhz": 10.01}
    for first, second in ((good, bad), (bad, good)):
        progress("one point holds at 0.2 ns and the other does not")
        table = rows({0.1: REFERENCE, 0.2: first}, "slow_temp_85") + rows({0.1: REFERENCE, 0.2: second}, "fast_temp_-40")
        assert step_study.largest_step(table) == 0.1


def test_largest_holding_step_is_taken():
    progress("0.2 and 0.3 ns hold, then 0.3 ns does not")
    assert step_study.largest_step(rows({0.1: REFERENCE, 0.2: REFERENCE, 0.3: REFERENCE})) == 0.3
    assert step_study.largest_step(rows({0.1: REFERENCE, 0.2: REFERENCE,
                                         0.3: {**REFERENCE, "freq_mhz": 10.1}})) == 0.2
    # Stop at the first step that moves, though a larger one comes back
    assert step_study.largest_step(rows({0.1: REFERENCE, 0.2: {**REFERENCE, "freq_mhz": 10.1},
                                         0.3: REFERENCE})) == 0.1


def test_missing_run_or_figure_fails():
    progress("no reference run, and a run without a figure")
    with pytest.raises(step_study.StudyError, match="reference step"):
        step_study.largest_step(rows({0.2: REFERENCE}))
    with pytest.raises(step_study.StudyError, match="printed no supply_ua"):
        step_study.largest_step(rows({0.1: REFERENCE, 0.2: {"freq_mhz": 10.0, "duty_error_pp": 0.5}}))
    with pytest.raises(step_study.StudyError, match="has no run"):
        step_study.largest_step(rows({0.1: REFERENCE, 0.2: REFERENCE}) + rows({0.1: REFERENCE}, "slow_temp_85"))


def jitter_rows(values):
    return [{"seed": seed, "step_ns": step, "jitter_pct": value} for (seed, step), value in values.items()]


def test_jitter_within_the_spread_of_two_seeds():
    base = {("1", 0.1): 0.0630, ("2", 0.1): 0.0616}
    # Let either seed move by 0.0020 and the other stay, in both orders
    for first, second in ((0.0650, 0.0616), (0.0630, 0.0596)):
        progress(f"seeds at 0.2 ns read {first} and {second} against 0.0630 and 0.0616 at 0.1 ns")
        spread, change, verdict = step_study.jitter_holds(jitter_rows({**base, ("1", 0.2): first, ("2", 0.2): second}), 0.2)
        assert abs(change - 0.0020) < 1e-9 and not verdict
    # One seed just inside and just past the spread of 0.0014
    assert step_study.jitter_holds(jitter_rows({**base, ("1", 0.2): 0.06439, ("2", 0.2): 0.0616}), 0.2)[2]
    assert not step_study.jitter_holds(jitter_rows({**base, ("1", 0.2): 0.06441, ("2", 0.2): 0.0616}), 0.2)[2]


def test_jitter_with_one_seed_or_a_missing_run_fails():
    progress("one seed, then a seed without its run at 0.2 ns")
    with pytest.raises(step_study.StudyError, match="two seeds"):
        step_study.jitter_holds(jitter_rows({("1", 0.1): 0.063, ("1", 0.2): 0.062}), 0.2)
    with pytest.raises(step_study.StudyError, match="seed 2"):
        step_study.jitter_holds(jitter_rows({("1", 0.1): 0.063, ("2", 0.1): 0.061, ("1", 0.2): 0.062}), 0.2)


def test_post_figures_are_read_and_garbled_ones_fail():
    progress("post output with two figures, a garbled one and none")
    assert step_study.post_figures("measure: tt\nfreq_mhz = 8.78\nduty_error_pp = -0.03\n", "run") == {
        "freq_mhz": 8.78, "duty_error_pp": -0.03}
    with pytest.raises(step_study.StudyError, match="cannot read"):
        step_study.post_figures("freq_mhz = 8.7.8\n", "run")
    with pytest.raises(step_study.StudyError, match="no figure"):
        step_study.post_figures("measure: ERROR no waveform\n", "run")


def test_jitter_window_comes_from_the_configuration():
    command = step_study.benches()["jitter"]["command"]
    progress(f"jitter command '{command}'")
    assert step_study.jitter_window(command) == ("200", "1.5e-6")
    with pytest.raises(step_study.StudyError, match="no --periods"):
        step_study.jitter_window("python3 -m aeglay.noise bench --start 1.5e-6")
