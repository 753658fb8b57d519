# Waveform measurement tests
import importlib.util
import math
import shutil
import subprocess

import pytest

from aeglay import measure
from conftest import ROOT, progress

VDD = 2.5
EXTRACTED = ROOT / "tests" / "cases" / "tile_wiring.spice"


def square(path, frequency_hz, duty, cycles=20, start_high=False, step=0.05e-9, rise=0.2e-9, until=None,
           extra=None):
    """Write a trapezoidal clock as wrdata would, with v(clk) and a constant i(vdd) of -100 uA."""
    period = 1 / frequency_hz
    offset = 0.3 * period if start_high else 0.0
    end = until if until is not None else cycles * period
    lines = ["time v(clk) i(vdd)" + (" " + " ".join(extra) if extra else "")]
    count = int(end / step) + 1
    for index in range(count):
        time = index * step
        phase = ((time + offset) % period) / period * period
        high_time = duty * period
        if phase < rise:
            value = VDD * phase / rise
        elif phase < high_time:
            value = VDD
        elif phase < high_time + rise:
            value = VDD * (1 - (phase - high_time) / rise)
        else:
            value = 0.0
        row = [f"{time:.6e}", f"{value:.6e}", "-1.0e-04"]
        if extra:
            row += [f"{float(index % 7):.3e}" for _ in extra]
        lines.append(" ".join(row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(bench, folder, *options, corner="tt", temp="27"):
    """Run aeglay.measure as signoff would, in a clean process, and return its exit code and output."""
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp,
                   "SIGNOFF_VDD": str(VDD), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}
    result = subprocess.run(["python3", "-m", "aeglay.measure", bench, *options], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


# Duty in both edge orders

@pytest.mark.parametrize("duty,expected", [(0.3, -20.0), (0.7, 20.0)])
@pytest.mark.parametrize("start_high", [False, True])
def test_duty_in_both_edge_orders(tmp_path, duty, expected, start_high):
    path = square(tmp_path / "waveform.txt", 10e6, duty, start_high=start_high)
    waveform = measure.read(path)
    result = measure.clock(waveform["time"], waveform["v(clk)"], VDD / 2)
    progress(f"{duty:.0%} duty, window opening {'high' if start_high else 'low'}: {result.duty_error_pp:+.3f} pp")
    assert result.duty_error_pp == pytest.approx(expected, abs=0.05)
    assert result.frequency_mhz == pytest.approx(10.0, rel=1e-4)


def test_frequency_from_interpolated_crossings(tmp_path):
    # A crossing count over 2 us would read 9.5 and 10.0 MHz alike, the whole periods do not
    for frequency in (9.55e6, 9.95e6):
        path = square(tmp_path / "waveform.txt", frequency, 0.5, until=2e-6)
        waveform = measure.read(path)
        result = measure.clock(waveform["time"], waveform["v(clk)"], VDD / 2)
        progress(f"{frequency / 1e6} MHz over 2 us reads {result.frequency_mhz:.4f} MHz")
        assert result.frequency_mhz == pytest.approx(frequency / 1e6, rel=1e-4)


def test_stopped_clock_reads_zero(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text("time v(clk) i(vdd)\n" + "".join(f"{index * 1e-9:.3e} 0.0 -1e-4\n" for index in range(3000)))
    progress("complete waveform of a stopped clock")
    code, output = run("oscillation", tmp_path, "--until", "2.9e-6")
    assert code == 0, output
    assert figures(output)["freq_mhz"] == 0.0


def test_clock_that_stops_reads_zero(tmp_path):
    path = square(tmp_path / "waveform.txt", 10e6, 0.5, until=1.5e-6)
    lines = path.read_text().splitlines()
    last = float(lines[-1].split()[0])
    step = 0.05e-9
    lines += [f"{last + index * step:.6e} 0.0 -1.0e-04" for index in range(1, int(0.5e-6 / step))]
    path.write_text("\n".join(lines) + "\n")
    waveform = measure.read(path)
    progress("clock that runs for 1.5 us and then stops for 0.5 us")
    result = measure.clock(waveform["time"], waveform["v(clk)"], VDD / 2, periods=8)
    assert result.frequency_mhz == 0.0


def test_missing_edge_fails(tmp_path):
    path = square(tmp_path / "waveform.txt", 10e6, 0.5)
    lines = path.read_text().splitlines()
    # Hold the clock high from before one falling edge until after the next rising edge
    for index in range(1 + int(0.52e-6 / 0.05e-9), 1 + int(0.62e-6 / 0.05e-9)):
        time, _, current = lines[index].split()
        lines[index] = f"{time} {VDD:.6e} {current}"
    path.write_text("\n".join(lines) + "\n")
    waveform = measure.read(path)
    progress("one falling edge missing")
    with pytest.raises(measure.MeasureError, match="edge is missing"):
        measure.clock(waveform["time"], waveform["v(clk)"], VDD / 2)


def test_missing_truncated_and_garbled_waveforms_fail(tmp_path):
    progress("no waveform")
    code, output = run("oscillation", tmp_path, "--until", "2e-6")
    assert code != 0 and "there is no waveform" in output
    path = square(tmp_path / "waveform.txt", 10e6, 0.5, until=2e-6)
    text = path.read_text()

    progress("waveform cut at 1 us")
    path.write_text(text[: len(text) // 2].rsplit("\n", 1)[0] + "\n")
    code, output = run("oscillation", tmp_path, "--until", "2e-6")
    assert code != 0 and "cut short" in output

    progress("waveform whose last line is cut in the middle")
    path.write_text(text.rstrip("\n")[:-8] + "\n")
    code, output = run("oscillation", tmp_path, "--until", "2e-6")
    assert code != 0

    progress("waveform with a garbled line")
    lines = text.splitlines()
    lines[100] = "1.2e-9 2.5x -1e-4"
    path.write_text("\n".join(lines) + "\n")
    code, output = run("oscillation", tmp_path, "--until", "2e-6")
    assert code != 0 and "not a number" in output

    progress("waveform whose time runs backward")
    lines_back = text.splitlines()
    lines_back[200], lines_back[201] = lines_back[201], lines_back[200]
    path.write_text("\n".join(lines_back) + "\n")
    code, output = run("oscillation", tmp_path, "--until", "2e-6")
    assert code != 0 and "backward" in output

    progress("waveform without its header")
    path.write_text("\n".join(lines[1:]) + "\n")
    code, output = run("oscillation", tmp_path)
    assert code != 0 and "header" in output


def test_supply_over_whole_periods(tmp_path):
    square(tmp_path / "waveform.txt", 10e6, 0.5, until=2e-6)
    progress("supply current of a constant -100 uA")
    code, output = run("oscillation", tmp_path, "--until", "2e-6")
    assert code == 0, output
    assert figures(output)["supply_ua"] == pytest.approx(100.0, rel=1e-6)


def test_hand_ratio_needs_a_known_corner(tmp_path):
    square(tmp_path / "waveform.txt", 10e6, 0.5, until=2e-6)
    shutil.copy(EXTRACTED, tmp_path / "cells.spice")
    progress("hand ratio at a corner that does not exist")
    code, output = run("oscillation", tmp_path, "--until", "2e-6", "--hand", corner="nokit")
    assert code != 0 and "nokit" in output


# Hand ratio on the run's wiring

def test_hand_ratio_on_the_extracted_wiring(tmp_path):
    from aeglay import wiring
    from aeglay.analysis import relaxation
    square(tmp_path / "waveform.txt", 9.67125e6, 0.5, until=2e-6)
    shutil.copy(EXTRACTED, tmp_path / "cells.spice")
    progress("9.67125 MHz at tt 27 C on the extraction that V_W was fitted to")
    code, output = run("oscillation", tmp_path, "--until", "2e-6", "--hand")
    assert code == 0, output
    assert "hand: wiring from" in output and "153.1 fF on B, C, L and T" in output
    values = figures(output)
    expected = relaxation.block_hand_ratio(values["freq_mhz"], relaxation.corner("tt"), 27.0, VDD,
                                           wiring=wiring.core_wiring(EXTRACTED))
    assert values["hand_ratio"] == pytest.approx(expected, rel=1e-5)
    assert values["hand_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_hand_ratio_on_the_schematic(tmp_path):
    from aeglay.analysis import relaxation
    from aeglay.blocks.relaxation_clock import relaxation_clock
    square(tmp_path / "waveform.txt", 10e6, 0.5, until=2e-6)
    relaxation_clock().write(str(tmp_path / "cells.spice"))
    progress("10 MHz at tt 27 C on the schematic")
    code, output = run("oscillation", tmp_path, "--until", "2e-6", "--hand")
    assert code == 0, output
    assert "takes it as the schematic" in output
    values = figures(output)
    expected = values["freq_mhz"] / relaxation.block(relaxation.corner("tt"), 27.0, VDD).frequency_mhz
    assert values["hand_ratio"] == pytest.approx(expected, rel=1e-5)


def test_hand_ratio_without_its_wiring_fails(tmp_path):
    text = EXTRACTED.read_text()
    cases = {
        "no netlist": None,
        "a garbled capacitor": text.replace(".ends", "Cw9999 e1 VSS 1.2.3f\n.ends"),
        "an extraction without T2": "".join(line for line in text.splitlines(keepends=True) if " t2 " not in line),
        "a netlist cut after its first lines": "".join(text.splitlines(keepends=True)[:5]),
        "a folder in the netlist's place": "",
    }
    for number, (name, netlist) in enumerate(cases.items()):
        progress(f"hand ratio with {name}")
        folder = tmp_path / str(number)
        folder.mkdir()
        square(folder / "waveform.txt", 10e6, 0.5, until=2e-6)
        if name.startswith("a folder"):
            (folder / "cells.spice").mkdir()
        elif netlist is not None:
            (folder / "cells.spice").write_text(netlist)
        code, output = run("oscillation", folder, "--until", "2e-6", "--hand")
        assert code != 0 and "no hand ratio without the run's wiring" in output, (name, output)
        assert "hand_ratio" not in figures(output), name


# Line sensitivity

def test_line_sensitivity_by_hand(tmp_path):
    # By hand: 9.55 and 9.95 MHz over 0.5 V is 0.4 / 9.75 / 0.5 = 8.205 %/V
    square(tmp_path / "low.txt", 9.55e6, 0.5, until=2e-6)
    square(tmp_path / "high.txt", 9.95e6, 0.5, until=2e-6)
    progress("9.55 MHz at 2.25 V and 9.95 MHz at 2.75 V")
    code, output = run("line", tmp_path, "--until", "2e-6", "--low", "2.5", "--high", "3.0")
    assert code == 0, output
    assert figures(output)["line_pct_per_v"] == pytest.approx(8.205, abs=0.005)


# Start-up

def settling_clock(path, periods, enable=0.1e-6, step=0.02e-9):
    """Write a clock whose successive periods are given, its first rising edge 20 ns after enable."""
    edges = [enable + 20e-9]
    for period in periods:
        edges.append(edges[-1] + period)
    end = edges[-1] + 0.2 * periods[-1]
    lines = ["time v(clk)"]
    count = int(end / step) + 1
    position = 0
    for index in range(count):
        time = index * step
        while position + 1 < len(edges) and time >= edges[position + 1]:
            position += 1
        if time < edges[0]:
            value = 0.0
        else:
            length = periods[min(position, len(periods) - 1)]
            phase = (time - edges[position]) / length
            value = VDD if phase < 0.5 else 0.0
        lines.append(f"{time:.6e} {value:.4e}")
    path.write_text("\n".join(lines) + "\n")
    return edges


@pytest.mark.parametrize("error,settled_at", [(0.0099, 0), (0.0101, 1)])
def test_startup_just_inside_and_outside_one_percent(tmp_path, error, settled_at):
    # The first period is off by just under or just over 1 %, the rest are equal
    final = 100e-9
    periods = [final * (1 + error)] + [final] * 12
    edges = settling_clock(tmp_path / "waveform.txt", periods)
    progress(f"first period {error:.2%} long")
    waveform = measure.read(tmp_path / "waveform.txt")
    seconds = measure.startup(waveform["time"], waveform["v(clk)"], VDD / 2, 0.1e-6)
    assert seconds == pytest.approx(edges[settled_at] - 0.1e-6, abs=0.05e-9)


def test_clock_that_never_settles_reads_the_window(tmp_path):
    periods = [100e-9 * (1 + 0.02 * (-1) ** index) for index in range(12)]
    settling_clock(tmp_path / "waveform.txt", periods)
    waveform = measure.read(tmp_path / "waveform.txt")
    progress("periods alternating by 2 %")
    seconds = measure.startup(waveform["time"], waveform["v(clk)"], VDD / 2, 0.1e-6)
    assert seconds == pytest.approx(waveform["time"][-1] - 0.1e-6)


# Collector-emitter stress

@pytest.mark.parametrize("order", ["pair first", "cascode first"])
def test_largest_vce_in_either_order(tmp_path, order):
    names = ["vce_pair1", "vce_cascode5"] if order == "pair first" else ["vce_cascode5", "vce_pair1"]
    values = {"vce_pair1": [0.3, 0.9, 0.4], "vce_cascode5": [0.2, 1.1, 0.5]}
    lines = ["time " + " ".join(names)]
    for index in range(3):
        lines.append(f"{index * 1e-9:.3e} " + " ".join(f"{values[name][index]:.3f}" for name in names))
    (tmp_path / "waveform.txt").write_text("\n".join(lines) + "\n")
    progress(f"two V_CE columns, {order}")
    code, output = run("stress", tmp_path)
    assert code == 0, output
    assert figures(output)["vce_max_v"] == pytest.approx(1.1)
    assert "vce_cascode5" in output


# Planted bug: swapped edge labels

def test_swapped_edge_labels_fail_the_anchor(tmp_path):
    copy = tmp_path / "measure.py"
    shutil.copy(ROOT / "aeglay" / "measure.py", copy)
    patch = ROOT / "tests" / "faults" / "duty_edges_swapped.patch"
    progress(f"applying {patch.name} to a copy of aeglay/measure.py")
    subprocess.run(["patch", "--fuzz=0", str(copy), str(patch)], check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("swapped_measure", copy)
    swapped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(swapped)
    path = square(tmp_path / "waveform.txt", 10e6, 0.3)
    waveform = swapped.read(path)
    result = swapped.clock(waveform["time"], waveform["v(clk)"], VDD / 2)
    progress(f"30 % duty reads {result.duty_error_pp:+.3f} pp with the edges swapped")
    assert not math.isclose(result.duty_error_pp, -20.0, abs_tol=0.3)


def test_last_periods_only(tmp_path):
    # Join 10 MHz and then 9 MHz; the last eight periods see only the second clock
    first = square(tmp_path / "first.txt", 10e6, 0.5, until=1e-6).read_text().splitlines()
    second = square(tmp_path / "second.txt", 9e6, 0.5, until=1.5e-6).read_text().splitlines()
    lines = first[:]
    for row in second[2:]:
        time, value, current = row.split()
        lines.append(f"{float(time) + 1e-6:.6e} {value} {current}")
    (tmp_path / "waveform.txt").write_text("\n".join(lines) + "\n")
    waveform = measure.read(tmp_path / "waveform.txt")
    progress("10 MHz then 9 MHz, the last 8 periods")
    result = measure.clock(waveform["time"], waveform["v(clk)"], VDD / 2, periods=8)
    assert result.frequency_mhz == pytest.approx(9.0, rel=1e-4)
    assert result.periods == 8 and result.count > 9


def test_repeated_time_point_is_read(tmp_path):
    path = square(tmp_path / "waveform.txt", 10e6, 0.5, until=2e-6)
    lines = path.read_text().splitlines()
    lines.insert(500, lines[499])
    path.write_text("\n".join(lines) + "\n")
    progress("waveform with one time point written twice")
    code, output = run("oscillation", tmp_path, "--until", "2e-6")
    assert code == 0, output
    assert figures(output)["freq_mhz"] == pytest.approx(10.0, rel=1e-4)


# Temperature drift

@pytest.mark.parametrize("cold, hot", [(10.15e6, 9.79e6), (9.79e6, 10.15e6)])
def test_drift_picks_the_same_worst_in_both_orders(tmp_path, cold, hot):
    # By hand: 0.15 / 10.00 is 1.5 % above, 0.21 / 10.00 is 2.1 % below 27 C
    square(tmp_path / "room.txt", 10.00e6, 0.5, until=2e-6)
    square(tmp_path / "cold.txt", cold, 0.5, until=2e-6)
    square(tmp_path / "hot.txt", hot, 0.5, until=2e-6)
    progress(f"{cold / 1e6:.2f} MHz at -40 C and {hot / 1e6:.2f} MHz at 85 C against 10.00 MHz at 27 C")
    code, output = run("drift", tmp_path, "--until", "2e-6")
    assert code == 0, output
    assert figures(output)["drift_pct"] == pytest.approx(2.1, abs=0.005)


def test_drift_just_past_its_limit_reads_above_it(tmp_path):
    square(tmp_path / "room.txt", 10.0e6, 0.5, until=2e-6)
    square(tmp_path / "cold.txt", 10.205e6, 0.5, until=2e-6)
    square(tmp_path / "hot.txt", 9.9e6, 0.5, until=2e-6)
    progress("2.05 % above at -40 C")
    code, output = run("drift", tmp_path, "--until", "2e-6")
    assert code == 0, output
    assert 2.0 < figures(output)["drift_pct"] < 2.1


def test_drift_of_a_clock_that_stops_is_whole(tmp_path):
    square(tmp_path / "room.txt", 10.0e6, 0.5, until=2e-6)
    square(tmp_path / "cold.txt", 10.0e6, 0.5, until=2e-6)
    (tmp_path / "hot.txt").write_text("time v(clk)\n" + "".join(f"{index * 1e-8:.6e} 0.0\n" for index in range(201)))
    progress("a clock that stops at 85 C")
    code, output = run("drift", tmp_path, "--until", "2e-6")
    assert code == 0, output
    assert figures(output)["drift_pct"] == 100.0


def test_drift_with_a_missing_temperature_fails(tmp_path):
    square(tmp_path / "room.txt", 10.0e6, 0.5, until=2e-6)
    square(tmp_path / "cold.txt", 10.1e6, 0.5, until=2e-6)
    progress("no waveform at 85 C")
    code, output = run("drift", tmp_path, "--until", "2e-6")
    assert code != 0 and "hot.txt" in output, output
    progress("no frequency at 27 C")
    with pytest.raises(measure.MeasureError):
        measure.drift({-40: 10.1, 85: 9.9})


# Period jitter

def clock_from_periods(path, periods, start=0.2e-6, rise=0.2e-9):
    """Write a clock whose successive periods are given, with only the corners of each edge as points."""
    lines = ["time v(clk)", "0.000000000e+00 0.0"]
    edge = start
    for period in periods:
        for time, value in ((edge, 0.0), (edge + rise, VDD), (edge + period / 2, VDD),
                            (edge + period / 2 + rise, 0.0)):
            lines.append(f"{time:.12e} {value}")
        edge += period
    lines.append(f"{edge:.12e} 0.0")
    lines.append(f"{edge + 0.3 * periods[-1]:.12e} 0.0")
    path.write_text("\n".join(lines) + "\n")
    return edge + 0.3 * periods[-1]


def test_jitter_of_a_known_period_sequence(tmp_path):
    # Periods of 100 ns with deviations of known rms, in a fixed pseudo-random order
    deviations = [0.1e-9 * math.sin(2.7 * index * index) for index in range(206)]
    periods = [100e-9 + deviation for deviation in deviations]
    until = clock_from_periods(tmp_path / "waveform.txt", periods)
    # The first rising edge lies before --start, and the last period ends without one
    counted = periods[1:-1]
    mean = sum(counted) / len(counted)
    expected = 100 * math.sqrt(sum((period - mean) ** 2 for period in counted) / (len(counted) - 1)) / mean
    progress(f"{len(counted)} periods of 100 ns, rms {expected:.4f} %")
    code, output = run("jitter", tmp_path, "--until", f"{until:.9e}", "--start", "0.25e-6", "--periods", "200")
    assert code == 0, output
    assert figures(output)["jitter_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures(output)["jitter_periods"] == len(counted)


def test_jitter_with_a_missing_edge_fails(tmp_path):
    periods = [100e-9] * 205
    clock_from_periods(tmp_path / "waveform.txt", periods)
    lines = (tmp_path / "waveform.txt").read_text().splitlines()
    # Drop the falling edge of period 100 and the rising edge after it, so CLK stays high
    del lines[2 + 4 * 100 + 2: 2 + 4 * 100 + 6]
    (tmp_path / "waveform.txt").write_text("\n".join(lines) + "\n")
    waveform = measure.read(tmp_path / "waveform.txt")
    progress("one low phase missing in 205 periods")
    with pytest.raises(measure.MeasureError, match="edge is missing|missing or extra"):
        measure.period_jitter(waveform["time"], waveform["v(clk)"], VDD / 2, 0.0, 200)


def test_jitter_of_too_few_periods_fails(tmp_path):
    clock_from_periods(tmp_path / "waveform.txt", [100e-9] * 199)
    waveform = measure.read(tmp_path / "waveform.txt")
    progress("199 periods where 200 are asked for")
    with pytest.raises(measure.MeasureError, match="fewer than 200"):
        measure.period_jitter(waveform["time"], waveform["v(clk)"], VDD / 2, 0.0, 200)


def test_jitter_of_a_stopped_clock_fails(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text("time v(clk)\n" + "".join(f"{index * 1e-8:.3e} 0.0\n" for index in range(3000)))
    progress("complete waveform of a stopped clock")
    code, output = run("jitter", tmp_path, "--until", "2.9e-5")
    assert code != 0 and "fewer than 200" in output


def test_jitter_of_an_empty_or_missing_file_fails(tmp_path):
    progress("no waveform")
    code, output = run("jitter", tmp_path)
    assert code != 0 and "there is no waveform" in output
    progress("empty waveform")
    (tmp_path / "waveform.txt").write_text("")
    code, output = run("jitter", tmp_path)
    assert code != 0 and "is empty" in output
