"""Waveform measurements of the clock benches."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

SETTLING_PERIODS = 5     # periods that a start-up must still show after it is declared settled
STARTUP_TOLERANCE = 0.01
PERIOD_SPREAD = 0.25      # largest departure of one period from the median in a settled window
STOPPED_PERIODS = 2.5     # periods without a rising edge at the end of a waveform that mean a stop


class MeasureError(RuntimeError):
    """A waveform that is missing, cut short or unreadable, so nothing was measured."""


@dataclass
class Waveform:
    names: list
    columns: dict

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"the waveform has no column {name}, only {', '.join(self.names)}")
        return self.columns[name]


def read(path, until=None):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    A missing file, a header without time, a line with a missing or unreadable value, time that runs
    backward, and a table that ends before 'until' (in s) all fail.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"there is no waveform {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    if not names or names[0] != "time":
        raise MeasureError(f"{path} does not begin with a header whose first column is time")
    columns = {name: [] for name in names}
    previous = -math.inf
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} values, the header {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number} holds a value that is not a number: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        # Allow a repeated time point, which ngspice can write at a breakpoint
        if values[0] < previous:
            raise MeasureError(f"{path}:{number}: time runs backward")
        previous = values[0]
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    if until is not None and columns["time"][-1] < until * (1 - 1e-9):
        raise MeasureError(f"{path} ends at {columns['time'][-1]:.4g} s, before {until:.4g} s, so it is cut short")
    return Waveform(names, columns)


# Edges

def crossings(time, values, level, rising):
    """Interpolated times at which values cross level upward (rising) or downward."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


@dataclass
class Clock:
    frequency_mhz: float
    duty_error_pp: float
    periods: int
    count: int                      # rising crossings in the window, printed as a check only
    first: float
    last: float


def clock(time, values, level, start=0.0, periods=None):
    """Frequency and duty from the whole periods between the first and last rising crossing after start.

    With periods given, only the last that many whole periods count, which are the best settled.
    A clock with fewer than two rising crossings, or none in its last 2.5 periods, reads 0 MHz and 0 pp. The duty is the share of
    those periods that the signal spends above the level, summed over rising-to-falling and
    falling-to-rising edge pairs, so it reads the same whether the window opens high or low.
    """
    rising = [edge for edge in crossings(time, values, level, True) if edge >= start]
    falling = [edge for edge in crossings(time, values, level, False) if edge >= start]
    count = len(rising)
    if count < 2:
        return Clock(0.0, 0.0, 0, count, math.nan, math.nan)
    if periods is not None:
        rising = rising[-(periods + 1):]
    first, last = rising[0], rising[-1]
    periods = len(rising) - 1
    inside = [edge for edge in falling if first < edge < last]
    if len(inside) != periods:
        raise MeasureError(f"{periods} periods hold {len(inside)} falling edges, so an edge is missing")

    # Refuse a period far from the others, which a missing or extra pair of edges leaves
    lengths = sorted(after - before for before, after in zip(rising, rising[1:]))
    median = lengths[len(lengths) // 2]
    if lengths[0] < (1 - PERIOD_SPREAD) * median or lengths[-1] > (1 + PERIOD_SPREAD) * median:
        raise MeasureError(f"periods from {lengths[0] * 1e9:.3f} to {lengths[-1] * 1e9:.3f} ns around "
                           f"{median * 1e9:.3f} ns, so an edge is missing or extra")

    # Read a clock that stops before the end of the waveform as stopped, whatever it did before
    if time[-1] - last > STOPPED_PERIODS * median:
        return Clock(0.0, 0.0, 0, count, math.nan, math.nan)

    # High time from each rising edge to the next falling edge, and low time the other way round
    high = sum(fall - rise for rise, fall in zip(rising[:-1], inside))
    low = sum(rise - fall for fall, rise in zip(inside, rising[1:]))
    span = last - first
    if abs(high + low - span) > 1e-6 * span:
        raise MeasureError("the high and low times do not add up to the periods")
    return Clock(periods / span / 1e6, 100 * (high / span - 0.5), periods, count, first, last)


def average(time, values, first, last):
    """Time average of a column between two times, by the trapezoid rule on the points between."""
    if not first < last:
        raise MeasureError("an average needs a window of positive length")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], first), min(time[index], last)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (time[index] - time[index - 1])
        at_left = values[index - 1] + slope * (left - time[index - 1])
        at_right = values[index - 1] + slope * (right - time[index - 1])
        total += (at_left + at_right) / 2 * (right - left)
    return total / (last - first)


def startup(time, values, level, enable):
    """Time from enable to the start of the first period after which every period is within 1 % of the last.

    A clock that shows fewer than SETTLING_PERIODS periods after it settles has not started inside
    the window, and reads the whole window.
    """
    rising = [edge for edge in crossings(time, values, level, True) if edge >= enable]
    window = time[-1] - enable
    if len(rising) < SETTLING_PERIODS + 1:
        return window
    periods = [after - before for before, after in zip(rising, rising[1:])]
    final = periods[-1]
    settled = len(periods)
    for index in range(len(periods) - 1, -1, -1):
        if abs(periods[index] - final) > STARTUP_TOLERANCE * final:
            break
        settled = index
    if len(periods) - settled < SETTLING_PERIODS:
        return window
    return rising[settled] - enable


@dataclass
class Spread:
    jitter_pct: float
    period: float
    periods: int


def period_jitter(time, values, level, start, periods):
    """Rms of the whole periods after start about their mean, as a share of the mean in %.

    Fewer than 'periods' whole periods, a stopped clock, and a missing or extra edge all fail.
    """
    result = clock(time, values, level, start)
    if result.periods < periods:
        raise MeasureError(f"{result.periods} whole periods after {start:.4g} s, fewer than {periods}")
    rising = [edge for edge in crossings(time, values, level, True) if result.first <= edge <= result.last]
    lengths = [after - before for before, after in zip(rising, rising[1:])]
    mean = sum(lengths) / len(lengths)
    spread = math.sqrt(sum((length - mean) ** 2 for length in lengths) / (len(lengths) - 1))
    return Spread(100 * spread / mean, mean, len(lengths))


def largest(waveform, prefix):
    """Return the column name and value of the largest sample over every column that starts with prefix."""
    chosen = [name for name in waveform.names if name.startswith(prefix)]
    if not chosen:
        raise MeasureError(f"the waveform has no column that starts with {prefix}")
    best = max(chosen, key=lambda name: (max(waveform[name]), name))
    return best, max(waveform[best])


# Benches

def environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise MeasureError(f"{name} is not set, so the run's corner is unknown")
    return value


def run_wiring(netlist):
    """Per-net wiring of the core in the run's netlist, or None for a schematic without any capacitor."""
    from aeglay import wiring
    from aeglay.analysis import relaxation
    try:
        nets = wiring.core_wiring(netlist)
    except wiring.CapacitanceError as error:
        raise MeasureError(f"no hand ratio without the run's wiring: {error}") from error
    if nets is None:
        print(f"hand: {netlist} holds no capacitor, so the analysis takes it as the schematic", flush=True)
        return None
    emitters = " and ".join(f"{nets[net].ground * 1e15:.1f}" for net in ("E1", "E2"))
    print(f"hand: wiring from {netlist}: E1 and E2 {emitters} fF to ground and {nets['E1'].other_side * 1e15:.1f} fF "
          f"between them, {relaxation.switching_capacitance(nets) * 1e15:.1f} fF on B, C, L and T", flush=True)
    return nets


def hand_ratio(frequency_mhz, netlist):
    """Simulated over analysed frequency at this run's corner, temperature, supply and wiring."""
    from aeglay.analysis import relaxation
    point_corner = relaxation.corner(environment("SIGNOFF_CORNER"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD", str(point_corner.vdd)))
    nets = run_wiring(netlist)
    if frequency_mhz <= 0:
        return 0.0
    return relaxation.block_hand_ratio(frequency_mhz, point_corner, temp, vdd, wiring=nets)


def oscillation(folder, arguments):
    waveform = read(folder / arguments.file, arguments.until)
    time = waveform["time"]
    vdd = float(environment("SIGNOFF_VDD")) if arguments.vdd is None else arguments.vdd
    result = clock(time, waveform["v(clk)"], vdd / 2, arguments.start, arguments.periods)
    figures = {"freq_mhz": result.frequency_mhz, "duty_error_pp": result.duty_error_pp,
               "rising_count": result.count}
    if result.periods:
        figures["supply_ua"] = -1e6 * average(time, waveform["i(vdd)"], result.first, result.last)
    else:
        figures["supply_ua"] = -1e6 * average(time, waveform["i(vdd)"], arguments.start, time[-1])
    if arguments.hand:
        figures["hand_ratio"] = hand_ratio(result.frequency_mhz, arguments.netlist or folder / "cells.spice")
    return figures


def line(folder, arguments):
    frequencies = {}
    for name, supply in (("low", arguments.low), ("high", arguments.high)):
        waveform = read(folder / f"{name}.txt", arguments.until)
        frequencies[name] = clock(waveform["time"], waveform["v(clk)"], supply / 2, arguments.start,
                                  arguments.periods).frequency_mhz
    low, high = frequencies["low"], frequencies["high"]
    if low <= 0 or high <= 0:
        raise MeasureError(f"the clock stopped at one supply ({low:.4g} and {high:.4g} MHz)")
    change = 100 * (high - low) / ((high + low) / 2) / (arguments.high - arguments.low)
    return {"freq_low_mhz": low, "freq_high_mhz": high, "line_pct_per_v": change}


DRIFT_FILES = (("cold", -40), ("room", 27), ("hot", 85))


def drift(frequencies):
    """Largest change in % of the frequency from its value at 27 C, with the temperature where it lies.

    A clock that stops at one temperature changes by 100 %, which fails the row on a number.
    """
    if 27 not in frequencies:
        raise MeasureError("there is no frequency at 27 C to compare with")
    room = frequencies[27]
    if room <= 0:
        return 100.0, 27
    changes = {temp: 100 * (frequency - room) / room for temp, frequency in frequencies.items() if temp != 27}
    if not changes:
        raise MeasureError("there is no frequency away from 27 C")
    worst = max(changes, key=lambda temp: (abs(changes[temp]), temp))
    return abs(changes[worst]), worst


def temperature(folder, arguments):
    vdd = float(environment("SIGNOFF_VDD")) if arguments.vdd is None else arguments.vdd
    frequencies, figures = {}, {}
    for name, temp in DRIFT_FILES:
        waveform = read(folder / f"{name}.txt", arguments.until)
        frequencies[temp] = clock(waveform["time"], waveform["v(clk)"], vdd / 2, arguments.start,
                                  arguments.periods).frequency_mhz
        figures[f"freq_{name}_mhz"] = frequencies[temp]
    change, worst = drift(frequencies)
    print(f"drift: largest change at {worst} C", flush=True)
    figures["drift_pct"] = change
    return figures


def start(folder, arguments):
    waveform = read(folder / arguments.file, arguments.until)
    vdd = float(environment("SIGNOFF_VDD")) if arguments.vdd is None else arguments.vdd
    seconds = startup(waveform["time"], waveform["v(clk)"], vdd / 2, arguments.enable)
    return {"startup_us": seconds * 1e6}


def stress(folder, arguments):
    waveform = read(folder / arguments.file, arguments.until)
    name, value = largest(waveform, "vce_")
    print(f"stress: largest V_CE on {name}", flush=True)
    return {"vce_max_v": value}


def jitter(folder, arguments):
    waveform = read(folder / arguments.file, arguments.until)
    vdd = float(environment("SIGNOFF_VDD")) if arguments.vdd is None else arguments.vdd
    spread = period_jitter(waveform["time"], waveform["v(clk)"], vdd / 2, arguments.start, arguments.periods or 200)
    return {"jitter_pct": spread.jitter_pct, "period_ns": spread.period * 1e9, "jitter_periods": spread.periods}


def parser():
    parser = argparse.ArgumentParser(description="Measure a bench's waveform and print its figures.")
    parser.add_argument("bench", choices=["oscillation", "line", "startup", "stress", "drift", "jitter"])
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", default="waveform.txt")
    parser.add_argument("--until", type=float, help="time in s that a complete waveform reaches")
    parser.add_argument("--start", type=float, default=0.0, help="time in s from which edges count")
    parser.add_argument("--periods", type=int, help="count only the last this many whole periods")
    parser.add_argument("--enable", type=float, default=0.0, help="time in s of the EN step")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--low", type=float, default=2.25)
    parser.add_argument("--high", type=float, default=2.75)
    parser.add_argument("--hand", action="store_true", help="also print hand_ratio against the analysis")
    parser.add_argument("--netlist", type=Path, help="the run's netlist for --hand (default: cells.spice in the folder)")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)

    folder = arguments.folder or Path(environment("SIGNOFF_DIR", "."))
    benches = {"oscillation": oscillation, "line": line, "startup": start, "stress": stress, "drift": temperature,
               "jitter": jitter}
    try:
        figures = benches[arguments.bench](folder, arguments)
    except MeasureError as error:
        print(f"measure: ERROR {error}", flush=True)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
