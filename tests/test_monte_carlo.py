# Monte Carlo statistics, report and datasheet plots
import csv
import importlib.util
import json
import math
import shutil

import pytest

from aeglay import reports
from aeglay.reports import ReportError, Sample
from conftest import ROOT, progress

# The script, for its command line
SPEC = importlib.util.spec_from_file_location("monte_carlo", ROOT / "scripts" / "monte_carlo.py")
monte_carlo = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(monte_carlo)

# post.log of the first four samples of make mc RUNS=300 SEED=7 on commit bb5ee11, as signoff sim left them
SEED_7 = ROOT / "tests" / "cases" / "monte_carlo_seed7"
POST = "freq_mhz = {freq}\nduty_error_pp = {duty}\nrising_count = 14\nsupply_ua = 112.1\nhand_ratio = 0.99\n"


def samples_of(duties, frequencies=None, seed=0):
    frequencies = frequencies or [9.7] * len(duties)
    seeds = reports.sample_seeds(seed, len(duties))
    return [Sample(number, sample_seed, frequency, duty)
            for number, (sample_seed, frequency, duty) in enumerate(zip(seeds, frequencies, duties), start=1)]


def write_run(folder, duties, frequencies=None, seed=0, bounds=None):
    """A run folder as signoff sim leaves it, with post.log of each sample and the duty_mismatch rows."""
    samples = samples_of(duties, frequencies, seed)
    bench = folder / "spec" / "oscillation"
    for sample in samples:
        (bench / f"tt_sample_{sample.seed}").mkdir(parents=True)
        (bench / f"tt_sample_{sample.seed}" / "post.log").write_text(
            POST.format(freq=sample.freq_mhz, duty=sample.duty_error_pp))
    for name in ("tt", "tt_temp_-40", "tt_temp_27", "tt_temp_85"):
        (bench / name).mkdir()
    if bounds is None:
        duty = reports.spread(samples, "duty_error_pp", centre=0.0)
        bounds = (duty.low, duty.high)
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for value in bounds:
            table.writerow(["duty_mismatch", f"tt, 3sigma of {len(duties)} samples", repr(value), "pp", "schematic"])
    return samples


# Statistics

def test_statistics_by_hand():
    progress("mean and sample sigma of 1, 2, 3, 4 against a hand calculation")
    duty = reports.spread(samples_of([1.0, 2.0, 3.0, 4.0]), "duty_error_pp", centre=0.0)
    # Squared deviations 2.25 + 0.25 + 0.25 + 2.25 = 5 over n - 1 = 3
    sigma = math.sqrt(5 / 3)
    assert duty.mean == pytest.approx(2.5, abs=1e-12)
    assert duty.sigma == pytest.approx(sigma, abs=1e-12)
    assert duty.low == pytest.approx(2.5 - 3 * sigma, abs=1e-12)
    assert duty.high == pytest.approx(2.5 + 3 * sigma, abs=1e-12)
    assert duty.worst.number == 4


def test_worst_duty_in_both_orders():
    progress("largest |duty| is the negative sample, listed either way round")
    samples = samples_of([0.5, -0.6, 0.1])
    for order in (samples, samples[::-1]):
        worst = reports.spread(order, "duty_error_pp", centre=0.0).worst
        assert (worst.number, worst.seed, worst.duty_error_pp) == (2, 2, -0.6)


def test_worst_frequency_in_both_orders():
    progress("frequency farthest from the mean, listed either way round")
    samples = samples_of([0.0, 0.0, 0.0], [9.6, 9.7, 9.95])
    for order in (samples, samples[::-1]):
        worst = reports.spread(order, "freq_mhz").worst
        assert (worst.number, worst.freq_mhz) == (3, 9.95)


def test_equal_distance_picks_lowest_sample():
    progress("duty +0.4 and -0.4: the lower sample number in both orders")
    samples = samples_of([0.1, 0.4, -0.4])
    for order in (samples, samples[::-1]):
        assert reports.spread(order, "duty_error_pp", centre=0.0).worst.number == 2


def test_one_sample_fails():
    progress("one sample gives no sigma")
    with pytest.raises(ReportError, match="no sigma"):
        reports.spread(samples_of([0.3]), "duty_error_pp")


def test_seeds():
    progress("ngspice seeds of signoff's draws")
    assert reports.sample_seeds(0, 3) == [1, 2, 3]
    assert reports.sample_seeds(7, 2) == [70001, 70002]
    assert reports.sample_seeds(-7, 1) == [70001]
    assert reports.sample_seeds(100_007, 1) == [70001]


# Committed samples

def test_committed_samples_by_hand():
    progress("four samples of the seed 7 run against a hand calculation")
    samples = reports.read_samples(SEED_7, 7, 4)
    assert [sample.seed for sample in samples] == [70001, 70002, 70003, 70004]

    # Duty: sum 0.4426 + 0.114329 + 0.0870807 - 0.00136555 = 0.64264415, mean 0.1606610375
    # Deviations +0.28193896, -0.04633204, -0.07358034, -0.16202659, squares summed 0.11330292
    duty = reports.spread(samples, "duty_error_pp", centre=0.0)
    sigma = math.sqrt(0.11330292 / 3)
    assert duty.mean == pytest.approx(0.1606610375, abs=1e-9)
    assert duty.sigma == pytest.approx(0.194339, abs=1e-6)
    assert duty.sigma == pytest.approx(sigma, abs=1e-7)
    assert (duty.low, duty.high) == (pytest.approx(0.160661 - 3 * 0.194339, abs=1e-5),
                                     pytest.approx(0.160661 + 3 * 0.194339, abs=1e-5))
    assert (duty.worst.number, duty.worst.duty_error_pp) == (1, 0.4426)

    # Frequency: mean 38.88490 / 4 = 9.721225 MHz, squares summed 0.0169689, sample 3 farthest below
    frequency = reports.spread(samples, "freq_mhz")
    assert frequency.mean == pytest.approx(9.721225, abs=1e-9)
    assert frequency.sigma == pytest.approx(math.sqrt(0.0169689 / 3), abs=1e-6)
    assert (frequency.worst.number, frequency.worst.freq_mhz) == (3, 9.61043)


def test_committed_samples_with_a_garbled_figure_fail(tmp_path):
    progress("the same four samples with the duty of sample 2 garbled")
    shutil.copytree(SEED_7, tmp_path / "run")
    post = tmp_path / "run" / "spec" / "oscillation" / "tt_sample_70002" / "post.log"
    post.write_text(post.read_text().replace("duty_error_pp = 0.114329", "duty_error_pp = 0.11.4329"))
    with pytest.raises(ReportError, match="sample 2 \\(ngspice seed 70002\\).*not a number"):
        reports.read_samples(tmp_path / "run", 7, 4)


# Per-sample figures

def test_post_log_is_read(tmp_path):
    progress("post.log with every figure")
    path = tmp_path / "post.log"
    path.write_text(POST.format(freq=9.63422, duty=0.1391))
    assert reports.read_post(path) == {"duty_error_pp": 0.1391, "freq_mhz": 9.63422}


@pytest.mark.parametrize("text, message", [
    ("freq_mhz = 9.63\nrising_count = 14\n", "no duty_error_pp"),
    ("duty_error_pp = 0.14\n", "no freq_mhz"),
    ("measure: ERROR there is no waveform waveform.txt\n", "measure: ERROR"),
    ("freq_mhz = 9.63\nduty_error_pp = 0.1.4\n", "not a number"),
    ("freq_mhz = 9.63 MHz\nduty_error_pp = 0.14\n", "not a number"),
    ("freq_mhz = nan\nduty_error_pp = 0.14\n", "not a finite number"),
    ("freq_mhz = 9.63\nduty_error_pp = 0.14\nduty_error_pp = 0.15\n", "second time"),
    ("", "no duty_error_pp"),
])
def test_bad_post_log_fails(tmp_path, text, message):
    progress(f"post.log that reads {text.strip()[:40]!r}")
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        reports.read_post(path)


def test_missing_post_log_fails(tmp_path):
    progress("no post.log")
    with pytest.raises(ReportError, match="no post.log"):
        reports.read_post(tmp_path / "post.log")


def test_samples_are_read(tmp_path):
    progress("three samples at seed 7")
    written = write_run(tmp_path, [0.1, -0.2, 0.3], [9.6, 9.7, 9.8], seed=7)
    assert reports.read_samples(tmp_path, 7, 3) == written


def test_fewer_samples_fail(tmp_path):
    progress("three samples where four were asked for")
    write_run(tmp_path, [0.1, -0.2, 0.3])
    with pytest.raises(ReportError, match="sample 4 \\(ngspice seed 4\\): no folder"):
        reports.read_samples(tmp_path, 0, 4)


def test_other_samples_fail(tmp_path):
    progress("three samples where two were asked for")
    write_run(tmp_path, [0.1, -0.2, 0.3])
    with pytest.raises(ReportError, match="not asked for"):
        reports.read_samples(tmp_path, 0, 2)


def test_other_seed_fails(tmp_path):
    progress("samples of seed 0 read as seed 7")
    write_run(tmp_path, [0.1, -0.2, 0.3])
    with pytest.raises(ReportError, match="not asked for"):
        reports.read_samples(tmp_path, 7, 3)


def test_every_failed_sample_is_named(tmp_path):
    progress("two failed samples among four")
    write_run(tmp_path, [0.1, -0.2, 0.3, 0.0])
    bench = tmp_path / "spec" / "oscillation"
    (bench / "tt_sample_2" / "post.log").unlink()
    (bench / "tt_sample_4" / "post.log").write_text("measure: ERROR 8 periods hold 7 falling edges\n")
    with pytest.raises(ReportError) as error:
        reports.read_samples(tmp_path, 0, 4)
    assert "2 of 4 samples" in str(error.value)
    assert "sample 2 (ngspice seed 2)" in str(error.value)
    assert "sample 4 (ngspice seed 4)" in str(error.value)


def test_no_bench_folder_fails(tmp_path):
    progress("folder without spec/oscillation")
    with pytest.raises(ReportError, match="no .*oscillation"):
        reports.read_samples(tmp_path, 0, 3)


# Signoff's row

def test_signoff_bounds_are_read(tmp_path):
    progress("duty_mismatch rows of values.csv")
    write_run(tmp_path, [0.1, -0.2, 0.3], bounds=(0.8, -0.4))
    assert reports.signoff_bounds(tmp_path, 3) == (-0.4, 0.8)


def test_signoff_bounds_of_another_count_fail(tmp_path):
    progress("duty_mismatch over 3 samples read as 30")
    write_run(tmp_path, [0.1, -0.2, 0.3])
    with pytest.raises(ReportError, match="not over 30 samples"):
        reports.signoff_bounds(tmp_path, 30)


def test_missing_signoff_row_fails(tmp_path):
    progress("values.csv without duty_mismatch")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfrequency,tt temp=27,9.7,MHz,schematic\n")
    with pytest.raises(ReportError, match="0 duty_mismatch rows"):
        reports.signoff_bounds(tmp_path, 3)


# Report

def write_run_file(folder, status=0):
    run = {"samples": 3, "seed": 0, "cores": 1, "commit": "c43e704", "dirty": False, "started": "2026-12-23 01:00:00+00:00",
           "finished": "2026-12-23 01:04:00+00:00", "wall_s": 240.0, "cpu_user_s": 210.0, "cpu_system_s": 2.0,
           "command": "scripts/monte_carlo.py --runs 3 --seed 0 --cores 1", "signoff_status": status,
           "signoff_output": ["row duty_mismatch, met on the schematic: 0.9 pp"]}
    (folder / "run.json").write_text(json.dumps(run))


def test_report_and_publish(tmp_path):
    progress("report of a made-up run folder, then its copy for doc/")
    run_folder, doc = tmp_path / "mc", tmp_path / "doc"
    write_run(run_folder, [0.1, -0.5, 0.3], [9.6, 9.7, 9.75])
    write_run_file(run_folder)
    assert monte_carlo.main(["--out", str(run_folder), "--report-only"]) == 0
    text = (run_folder / "report.md").read_text()
    assert text.startswith("Generated by scripts/monte_carlo.py from the run in")
    assert "| duty_error_pp (pp) | -0.0333 |" in text
    assert "| 2 | -0.5000 | 2 |" in text
    assert "(duty.png)" in text and "(frequency.png)" in text
    assert "7 runs" in text
    for name in ("duty.png", "frequency.png"):
        assert (run_folder / name).stat().st_size < 60_000

    assert monte_carlo.main(["--out", str(run_folder), "--publish", "--doc", str(doc)]) == 0
    text = (doc / "monte_carlo.md").read_text()
    assert text.startswith("Generated by scripts/monte_carlo.py --publish from the run in")
    assert "(monte_carlo_duty.png)" in text and "(monte_carlo_frequency.png)" in text
    assert (doc / "monte_carlo_duty.png").is_file() and (doc / "monte_carlo_frequency.png").is_file()


def test_report_quotes_signoff_figure_without_judging_it(tmp_path):
    progress("report of a run whose signoff figure differs from the samples' own")
    write_run(tmp_path, [0.1, -0.5, 0.3], bounds=(-1.5, 1.5))
    write_run_file(tmp_path)
    assert monte_carlo.main(["--out", str(tmp_path), "--report-only"]) == 0
    text = (tmp_path / "report.md").read_text()
    assert "is -1.5000 to 1.5000 pp (signoff's)" in text
    assert "| duty_error_pp (pp) | -0.0333 |" in text


def test_failed_signoff_run_fails(tmp_path):
    progress("run whose signoff sim exited with 1")
    write_run(tmp_path, [0.1, -0.5, 0.3])
    write_run_file(tmp_path, status=1)
    assert monte_carlo.main(["--out", str(tmp_path), "--report-only"]) == 1
    assert "exit status 1" in (tmp_path / "report.md").read_text()


def test_report_of_short_run_fails(tmp_path):
    progress("report of a run folder that lost a sample")
    write_run(tmp_path, [0.1, -0.5, 0.3])
    write_run_file(tmp_path)
    (tmp_path / "spec" / "oscillation" / "tt_sample_3" / "post.log").unlink()
    with pytest.raises(ReportError, match="sample 3"):
        monte_carlo.main(["--out", str(tmp_path), "--report-only"])
    assert not (tmp_path / "report.md").exists()


def test_report_without_run_file_fails(tmp_path):
    progress("run folder without run.json")
    write_run(tmp_path, [0.1, -0.5, 0.3])
    with pytest.raises(ReportError, match="run.json"):
        monte_carlo.main(["--out", str(tmp_path), "--report-only"])


def test_publish_takes_no_new_seed(tmp_path):
    progress("--publish with --seed")
    with pytest.raises(ReportError, match="--runs and --seed"):
        monte_carlo.main(["--out", str(tmp_path), "--publish", "--seed", "3"])


def test_signoff_run_folder_is_refused():
    progress("a new run into the last signoff run's folder")
    with pytest.raises(ReportError, match="last signoff run"):
        monte_carlo.run_signoff(reports.SIGNOFF_RUN, 2, 0, 1)


# Datasheet plots

def write_values(folder, frequencies):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"frequency,{corner} temp={temp},{value},MHz,schematic" for (corner, temp), value in frequencies.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def nine_points():
    return {(corner, temp): value for corner, value in (("tt", 9.7), ("slow", 8.06), ("fast", 11.95))
            for temp in (-40, 27, 85)}


def test_frequency_plot(tmp_path):
    progress("frequency against temperature from nine points")
    write_values(tmp_path, nine_points())
    reports.frequency_plot(tmp_path, tmp_path / "frequency_temperature.png")
    assert 0 < (tmp_path / "frequency_temperature.png").stat().st_size < 60_000


def test_frequency_plot_without_a_point_fails(tmp_path):
    progress("frequency table without fast at 85 C")
    points = nine_points()
    del points[("fast", 85)]
    write_values(tmp_path, points)
    with pytest.raises(ReportError, match="fast 85 C"):
        reports.frequency_plot(tmp_path, tmp_path / "frequency_temperature.png")


@pytest.mark.parametrize("value", ["9.7.1", "nan", ""])
def test_frequency_plot_with_garbled_value_fails(tmp_path, value):
    progress(f"frequency table with tt at 27 C reading {value!r}")
    points = nine_points()
    points[("tt", 27)] = value
    write_values(tmp_path, points)
    with pytest.raises(ReportError, match="number"):
        reports.frequency_plot(tmp_path, tmp_path / "frequency_temperature.png")


def test_duty_plot(tmp_path):
    progress("duty against sample number from three samples")
    write_run(tmp_path, [0.1, -0.5, 0.3])
    reports.duty_plot(tmp_path, tmp_path / "duty_samples.png", 3, 0)
    assert 0 < (tmp_path / "duty_samples.png").stat().st_size < 60_000
