"""Transient noise sized from .noise."""

import argparse
import bisect
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from aeglay import kit, measure
from aeglay.analysis import relaxation

ROOT = Path(__file__).resolve().parent.parent
NOISE_DECK = ROOT / "benches" / "jitter_noise.sp"
JITTER_DECK = ROOT / "benches" / "jitter.sp"

NOISE_STEP = 1e-9             # s between trrandom draws
RAMP_BAND = (1e5, 3e7)        # Hz over which the ramp and bias sources are fitted
THRESHOLD_BAND = (1e6, 3e8)   # Hz over which the threshold sources are fitted
# Corner of the rise source's high-pass. Referred to a base, the noise of the held core climbs from about
# 50 MHz and levels off above about 400 MHz (induced gate noise of the follower sinks MF1 and MF2), and a
# white source alone misses the top of the threshold band by more than FIT_LIMIT at slow. The corner lies
# inside the band, so the fit sees the shelf level off and cannot carry a steeper rise past the band's top.
RISE_CORNER = 150e6
FIT_LIMIT = 0.3               # largest departure of a fitted density from .noise inside its band
TOLERANCE = 0.2               # transient variance against the integrated .noise density
HOLD_V = -0.1                 # E1 - E2 held in the noise deck, a quarter of the way along a ramp
SETTLE_S = 1.5e-6             # s from the pre-charged start to the first period that counts
# Simulated time over that of the periods at the hand frequency. The extracted tile runs about 6 % below
# the hand frequency, and 12 % covers a clock down to 0.9 of it, the hand_formula row's lower limit.
PERIOD_MARGIN = 1.12
SPECTRA = ("ramp_ramp", "ramp_bias", "b1_b1", "b1_bias", "b2_b2", "b2_bias")   # output_injection point
SOURCES = ("ramp", "bias", "threshold", "rise")
FAILURE = re.compile(r"^\s*error\b|timestep too small|failed!|aborted|no such vector|undefined parameter",
                     re.IGNORECASE | re.MULTILINE)


class NoiseError(RuntimeError):
    """A noise run, a spectrum or a sizing that cannot be used."""


# Spectra

@dataclass
class Spectrum:
    frequency: list     # Hz
    output: list        # V/sqrt(Hz), one-sided, as ngspice writes onoise_spectrum
    input: list         # A/sqrt(Hz) referred to the injection point

    @property
    def density(self):
        return [value * value for value in self.output]

    @property
    def gain(self):
        """Squared transimpedance from the injection point to the output, V^2/A^2."""
        return [(output / referred) ** 2 for output, referred in zip(self.output, self.input)]


def read_spectrum(path):
    """Read a .noise table written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"there is no noise table {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise NoiseError(f"{path} is empty")
    if [name.lower() for name in rows[0]] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise NoiseError(f"{path} does not begin with the header frequency onoise_spectrum inoise_spectrum")
    frequency, output, referred = [], [], []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 3:
            raise NoiseError(f"{path}:{number} has {len(fields)} values, not 3")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise NoiseError(f"{path}:{number} holds a value that is not a number: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}:{number} holds a value that is not finite")
        if values[0] <= (frequency[-1] if frequency else 0.0):
            raise NoiseError(f"{path}:{number}: the frequency does not rise")
        if values[1] < 0 or values[2] <= 0:
            raise NoiseError(f"{path}:{number} holds a density that is not positive")
        frequency.append(values[0])
        output.append(values[1])
        referred.append(values[2])
    if len(frequency) < 2:
        raise NoiseError(f"{path} holds fewer than two frequencies")
    return Spectrum(frequency, output, referred)


def integrate(frequency, values, low, high):
    """Integral over frequency from low to high, by the trapezoid rule on values * f over ln f."""
    if not 0 < low < high:
        raise NoiseError(f"a band from {low:.4g} to {high:.4g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {low:.4g} to {high:.4g} Hz leaves the table, "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    def at(target):
        for index in range(1, len(frequency)):
            if frequency[index] >= target:
                before, after = frequency[index - 1], frequency[index]
                share = math.log(target / before) / math.log(after / before)
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(low, at(low))] + [(f, v) for f, v in zip(frequency, values) if low < f < high] + [(high, at(high))]
    total = 0.0
    for (left, left_value), (right, right_value) in zip(points, points[1:]):
        total += (left_value * left + right_value * right) / 2 * math.log(right / left)
    return total


def hold_weight(frequency, step):
    """Power spectrum of a sample held for step, relative to its value at zero frequency."""
    angle = math.pi * frequency * step
    return 1.0 if angle == 0 else (math.sin(angle) / angle) ** 2


def shelf(frequency, corner=RISE_CORNER):
    """Power gain of a first-order high-pass, the shape of the rise source's density."""
    ratio = (frequency / corner) ** 2
    return ratio / (1 + ratio)


def amplitude(density, step):
    """Rms per draw of a source redrawn every step that has the one-sided density (A^2/Hz) below 1/(2 step)."""
    if density < 0 or step <= 0:
        raise NoiseError(f"no source has a density of {density:.4g} A^2/Hz drawn every {step:.4g} s")
    return math.sqrt(density / (2 * step))


# Sizing

def least_squares(target, gains, fixed=None):
    """Non-negative densities of the sources in gains that best give target, each point weighed by its size.

    target is the .noise density at some frequencies, gains maps each free source to its squared
    transimpedance there, and fixed maps sources of known density to their squared transimpedance.
    """
    fixed = fixed or {}
    residual = [value - sum(density * gain[index] for density, gain in fixed.values())
                for index, value in enumerate(target)]
    weights = [1 / value ** 2 for value in target]
    names = list(gains)
    best = None
    for count in range(len(names), -1, -1):
        for chosen in combinations(names, count):
            solution = _solve(residual, [gains[name] for name in chosen], weights)
            if solution is None or any(value < 0 for value in solution):
                continue
            densities = dict.fromkeys(names, 0.0) | dict(zip(chosen, solution))
            error = sum(weight * (value - sum(densities[name] * gains[name][index] for name in names)) ** 2
                        for index, (weight, value) in enumerate(zip(weights, residual)))
            if best is None or error < best[0]:
                best = (error, densities)
    return best[1]


def _solve(target, columns, weights):
    """Weighted least squares by the normal equations, or None where they are singular."""
    size = len(columns)
    if size == 0:
        return []
    matrix = [[sum(w * a * b for w, a, b in zip(weights, columns[row], columns[column])) for column in range(size)]
              + [sum(w * a * t for w, a, t in zip(weights, columns[row], target))] for row in range(size)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(matrix[row][pivot]))
        if abs(matrix[best][pivot]) < 1e-300:
            return None
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        for row in range(size):
            if row != pivot:
                factor = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[pivot])]
    return [matrix[row][size] / matrix[row][row] for row in range(size)]


@dataclass
class Sizing:
    ramp: float               # A^2/Hz across C_T
    bias: float               # A^2/Hz into the gate line NG
    threshold: float          # A^2/Hz into each of B1 and B2, the mean of the two sides
    threshold_sides: tuple
    fit_error: float          # worst departure of the fitted densities from .noise in their bands
    rise: float = 0.0         # A^2/Hz above RISE_CORNER into each of B1 and B2, the mean of the two sides
    rise_sides: tuple = (0.0, 0.0)

    def amplitudes(self, step=NOISE_STEP, scale=1.0, sources=SOURCES):
        unknown = set(sources) - set(SOURCES)
        if unknown:
            raise NoiseError(f"there is no noise source {', '.join(sorted(unknown))}, only {', '.join(SOURCES)}")
        return {name: scale * amplitude(getattr(self, name), step) if name in sources else 0.0 for name in SOURCES}


def _band(spectrum, band):
    chosen = [index for index, frequency in enumerate(spectrum.frequency) if band[0] <= frequency <= band[1]]
    if len(chosen) < 3:
        raise NoiseError(f"the noise table has fewer than three frequencies in {band[0]:.4g} to {band[1]:.4g} Hz")
    return chosen


def _same_output(first, second, name):
    # Two sweeps of one output must agree, whatever their injection point
    if first.frequency != second.frequency or any(
            abs(a - b) > 1e-3 * max(a, b) for a, b in zip(first.output, second.output)):
        raise NoiseError(f"the two sweeps of output {name} disagree, so a table is not this circuit's")


def size(folder):
    """Densities of the injected sources from the six tables that the noise deck writes in folder."""
    spectra = {name: read_spectrum(Path(folder) / f"noise_{name}.txt") for name in SPECTRA}
    for output in ("ramp", "b1", "b2"):
        _same_output(spectra[f"{output}_{output}"], spectra[f"{output}_bias"], output)

    # Fit the ramp current as its own white source plus the bias loop's noise
    ramp, through_bias = spectra["ramp_ramp"], spectra["ramp_bias"]
    chosen = _band(ramp, RAMP_BAND)
    target = [ramp.density[index] for index in chosen]
    gains = {"ramp": [ramp.gain[index] for index in chosen], "bias": [through_bias.gain[index] for index in chosen]}
    densities = least_squares(target, gains)
    errors = [abs(sum(densities[name] * gains[name][index] for name in gains) / value - 1)
              for index, value in enumerate(target)]

    # Fit each threshold node, white and rising, with the bias loop's share held
    sides, rises = [], []
    for side in ("b1", "b2"):
        own, through_bias = spectra[f"{side}_{side}"], spectra[f"{side}_bias"]
        chosen = _band(own, THRESHOLD_BAND)
        target = [own.density[index] for index in chosen]
        bias_gain = [through_bias.gain[index] for index in chosen]
        gains = {"threshold": [own.gain[index] for index in chosen],
                 "rise": [own.gain[index] * shelf(own.frequency[index]) for index in chosen]}
        found = least_squares(target, gains, {"bias": (densities["bias"], bias_gain)})
        sides.append(found["threshold"])
        rises.append(found["rise"])
        fitted = [sum(found[name] * gains[name][number] for name in gains) + densities["bias"] * gain
                  for number, gain in enumerate(bias_gain)]
        errors += [abs(model / value - 1) for model, value in zip(fitted, target)]
    worst = max(errors)
    if worst > FIT_LIMIT:
        raise NoiseError(f"the fitted sources miss the .noise density by {worst:.0%} inside their bands, "
                         f"more than {FIT_LIMIT:.0%}")
    return Sizing(densities["ramp"], densities["bias"], sum(sides) / 2, tuple(sides), worst,
                  sum(rises) / 2, tuple(rises))


# Static checks

def expected_variance(spectrum, step, low, high, window=0.0):
    """The .noise density integrated from low to high, weighed as a source redrawn every step passes it.

    With a window, the density is weighed again as an average over that window passes it.
    """
    weighed = [density * hold_weight(frequency, step) * hold_weight(frequency, window)
               for frequency, density in zip(spectrum.frequency, spectrum.density)]
    return integrate(spectrum.frequency, weighed, low, high)


def transient_variance(time, values, start, end):
    """Time-weighted variance of a piecewise-linear waveform between start and end."""
    if not start < end:
        raise NoiseError("a variance needs a window of positive length")
    if start < time[0] or end > time[-1]:
        raise NoiseError(f"the window {start:.4g} to {end:.4g} s leaves the waveform")
    first = second = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (time[index] - time[index - 1])
        a = values[index - 1] + slope * (left - time[index - 1])
        b = values[index - 1] + slope * (right - time[index - 1])
        first += (a + b) / 2 * (right - left)
        second += (a * a + a * b + b * b) / 3 * (right - left)
    span = end - start
    return max(second / span - (first / span) ** 2, 0.0)


def window_variance(time, values, start, end, window):
    """Variance of the averages of a waveform over successive windows from start to end."""
    count = int((end - start) / window * (1 + 1e-9))
    if count < 10:
        raise NoiseError(f"{end - start:.4g} s holds {count} windows of {window:.4g} s, fewer than 10")
    if start < time[0] or start + count * window > time[-1] * (1 + 1e-12):
        raise NoiseError(f"the windows from {start:.4g} s leave the waveform")

    # Integrate once, then read the integral at each window's edges
    cumulative = [0.0]
    for index in range(1, len(time)):
        cumulative.append(cumulative[-1] + (values[index] + values[index - 1]) / 2 * (time[index] - time[index - 1]))

    def integral(at):
        index = min(max(bisect.bisect_right(time, at), 1), len(time) - 1)
        span = time[index] - time[index - 1]
        share = (at - time[index - 1]) / span if span > 0 else 0.0
        value = values[index - 1] + share * (values[index] - values[index - 1])
        return cumulative[index - 1] + (values[index - 1] + value) / 2 * (at - time[index - 1])

    edges = [integral(start + index * window) for index in range(count + 1)]
    means = [(after - before) / window for before, after in zip(edges, edges[1:])]
    centre = sum(means) / count
    return sum((mean - centre) ** 2 for mean in means) / (count - 1)


def agree(measured, expected, tolerance=TOLERANCE, what="variance"):
    """Return measured over expected, or fail where they differ by more than tolerance."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0 or measured < 0:
        raise NoiseError(f"the {what} cannot be compared: {measured:.4g} against {expected:.4g}")
    ratio = measured / expected
    if abs(ratio - 1) > tolerance:
        raise NoiseError(f"the transient {what} is {ratio:.3f} times the .noise one, outside +-{tolerance:.0%}")
    return ratio


def ramp_jitter_pct(density, current, period):
    """Rms period jitter in % from a white current of one-sided density (A^2/Hz) across C_T.

    The current adds its charge to that of the tail over every ramp, so each period ends late by
    that charge over the tail current, and the charge of one period has a variance density * period / 2.
    """
    return 100 * math.sqrt(density * period / 2) / current / period


# Runs

def rise_tau(corner=RISE_CORNER):
    """Time constant in s of the rise source's high-pass, 1 ohm beside an inductor of as many henries."""
    return 1 / (2 * math.pi * corner)


def write_run(folder, deck, name, includes, parameters):
    """Write a run deck: the deck's title, the includes, the parameters, then the rest of the deck."""
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise NoiseError(f"{deck} has no title line")
    body = [lines[0]] + [f'.include "{path}"' for path in includes]
    body += [f".param {key}={value}" for key, value in parameters.items()]
    path = Path(folder) / name
    path.write_text("\n".join(body + lines[1:]) + "\n")
    return path


def simulate(folder, deck, log, wanted=()):
    """Run ngspice on deck in folder, one thread, and fail on an error in its log or a missing output."""
    folder = Path(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    # Under signoff its own start-up file applies; elsewhere place the kit's beside the deck
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(kit.spiceinit().read_text() + "\nset num_threads=1\n")
    for name in wanted:
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode} on {deck}; see {folder / log}")
    found = FAILURE.search(text)
    if found:
        raise NoiseError(f"ngspice reports '{found.group(0).strip()}' on {deck}; see {folder / log}")
    missing = [name for name in wanted if not (folder / name).is_file()]
    if missing:
        raise NoiseError(f"ngspice wrote no {', '.join(missing)}; see {folder / log}")
    return text


def printed(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise NoiseError(f"the noise run printed no {name}")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise NoiseError(f"the noise run printed {name} = {match.group(1)}") from error


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def bench(arguments):
    folder = Path(arguments.folder or measure.environment("SIGNOFF_DIR"))
    header = Path(arguments.header or measure.environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(arguments.netlist or measure.environment("SIGNOFF_NETLIST")).resolve()
    point = relaxation.corner(measure.environment("SIGNOFF_CORNER"))
    temp = float(measure.environment("SIGNOFF_TEMP", str(point.temp)))
    vdd = float(measure.environment("SIGNOFF_VDD", str(point.vdd)))
    folder.mkdir(parents=True, exist_ok=True)

    # Size the sources from .noise with the core held
    used = cpu_seconds()
    deck = write_run(folder, NOISE_DECK, "noise.sp", [header, netlist], {"hold": HOLD_V})
    text = simulate(folder, deck, "noise.log", [f"noise_{name}.txt" for name in SPECTRA])
    ramp_ua, sides = printed(text, "ramp_ua"), (printed(text, "t1_v"), printed(text, "t2_v"))
    if abs(sides[0] - sides[1]) < 0.15:
        raise NoiseError(f"the held core sits between its states (T1 {sides[0]:.3f} V, T2 {sides[1]:.3f} V)")
    sizing = size(folder)
    noise_cpu = cpu_seconds() - used
    print(f"noise: bias at NG {printed(text, 'bias_v'):.4f} V, ramp current {ramp_ua:.3f} uA", flush=True)

    # Run the clock long enough for the periods asked for after settling
    period = 1e-6 / relaxation.block(point, temp, vdd).frequency_mhz
    stop = math.ceil((arguments.start + (arguments.periods + 3) * period * PERIOD_MARGIN) * 1e9) / 1e9
    amplitudes = sizing.amplitudes(arguments.step, arguments.scale, arguments.sources.split(","))
    parameters = {"noise_step": f"{arguments.step:.6g}", "stop": f"{stop:.12g}", "rise_tau": f"{rise_tau():.6g}",
                  **{f"noise_{name}": f"{value:.6g}" for name, value in amplitudes.items()}}
    used = cpu_seconds()
    deck = write_run(folder, JITTER_DECK, "jitter.sp", [header, netlist], parameters)
    simulate(folder, deck, "jitter.log", ["waveform.txt"])
    transient_cpu = cpu_seconds() - used
    print(f"noise: {stop * 1e6:.2f} us of transient for {arguments.periods} periods after "
          f"{arguments.start * 1e6:.2f} us", flush=True)

    # Measure, and work out by hand the share of the ramp source alone
    waveform = measure.read(folder / "waveform.txt", stop)
    spread = measure.period_jitter(waveform["time"], waveform["v(clk)"], vdd / 2, arguments.start, arguments.periods)
    ramp_density = sizing.ramp * arguments.scale ** 2 if amplitudes["ramp"] else 0.0
    return {
        "jitter_pct": spread.jitter_pct, "period_ns": spread.period * 1e9, "jitter_periods": spread.periods,
        "ramp_hand_pct": ramp_jitter_pct(ramp_density, ramp_ua * 1e-6, spread.period),
        "ramp_pa": math.sqrt(sizing.ramp) * 1e12, "bias_pa": math.sqrt(sizing.bias) * 1e12,
        "threshold_pa": math.sqrt(sizing.threshold) * 1e12, "rise_pa": math.sqrt(sizing.rise) * 1e12,
        "ramp_ua": ramp_ua,
        "fit_error_pct": 100 * sizing.fit_error, "noise_cpu_s": noise_cpu, "transient_cpu_s": transient_cpu,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size trrandom sources from .noise and run the jitter bench.")
    parser.add_argument("action", choices=["bench"])
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models, temperature and vdd (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the block's netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--periods", type=int, default=200, help="whole periods that must follow the settling")
    parser.add_argument("--start", type=float, default=SETTLE_S, help="time in s from which periods count")
    parser.add_argument("--step", type=float, default=NOISE_STEP, help="time in s between noise draws")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every amplitude (0 for the floor)")
    parser.add_argument("--sources", default=",".join(SOURCES), help="sources to inject, of " + ", ".join(SOURCES))
    arguments = parser.parse_args(argv)
    try:
        figures = bench(arguments)
    except (NoiseError, measure.MeasureError, relaxation.AnalysisError, kit.KitError) as error:
        print(f"noise: ERROR {error}", flush=True)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
