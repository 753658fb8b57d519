"""Datasheet of the relaxation clock."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from aeglay import reports
from aeglay.blocks.relaxation_clock import PORT_TABLE
from aeglay.reports import ReportError

ROOT = reports.ROOT
CELL = "relaxation_clock"
GENERATOR = "aeglay/views/datasheet.py"
MONTE_CARLO = ROOT / "doc" / "monte_carlo.md"
ADC_RATE_HZ = 1500.0
NOMINAL_HZ = 10e6
FREQUENCY_ROW = "frequency"
DUTY_ROW = "duty_mismatch"
SUPPLY_ROW = "supply_current"
AREA_ROW = "area"
TYPICAL = ("tt", 27)
SIGNOFF_SEED = 0
LOAD_LINE = re.compile(r"^cload\s+CLK\s+(?:0|VSS)\s+(\S+)\s*$", re.IGNORECASE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SAMPLES = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
BOX = re.compile(rf"^the bounding box of {CELL}$")
RUN_TABLE_ROW = re.compile(r"^\| ([a-zA-Z ]+) \| (.+) \|$")
IMAGES = {"duty": "duty_samples.png", "frequency": "frequency_temperature.png", "tile": "relaxation_clock_tile.png"}


@dataclass(frozen=True)
class Worst:
    value: float
    where: str
    margin: float

    @property
    def met(self):
        return self.margin >= 0


# Numbers

def number(value, digits=5):
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.{digits}g}"


def listed(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return with_unit(f"{number(row['min'])} to {number(row['max'])}", unit)
    if "max" in row:
        return with_unit(f"at most {number(row['max'])}", unit)
    if "min" in row:
        return with_unit(f"at least {number(row['min'])}", unit)
    raise ReportError(f"the row {row.get('name')} has no min or max, so it has no margin")


# Worst value of a row

def margin(row, value):
    """Distance of a value inside its limits, negative outside."""
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    if not found:
        raise ReportError(f"the row {row.get('name')} has no min or max, so it has no margin")
    return min(found)


def worst(row, values):
    """The value of a row with the least margin.

    Margins are rounded to 1e-9 of the row's unit before they are compared, so that float error does not
    break a tie. Among equal margins the lower value wins, then the point that sorts first.
    """
    if not values:
        raise ReportError(f"the row {row.get('name')} has no value")
    chosen = min(values, key=lambda value: (round(margin(row, value.value), 9), value.value, value.where))
    return Worst(chosen.value, chosen.where, margin(row, chosen.value))


# Points

def point_text(where, table, row, value, values):
    """A point of values.csv as its corner, with its temperature where the row sets one."""
    corners = {corner["name"] for corner in table.get("corner", [])}
    match = reports.POINT.match(where)
    if match:
        return f"{match.group(1)}, {float(match.group(2)):g} C"
    if where in corners:
        return where
    match = SAMPLES.match(where)
    if match and match.group(1) in corners:
        corner, count = match.group(1), int(match.group(2))
        if count != row.get("samples"):
            raise ReportError(f"{row['name']} is taken over {count} samples, and its row asks for {row.get('samples')}")
        side = "mean - 3 sigma" if value == min(item.value for item in values) else "mean + 3 sigma"
        return f"{corner}, {side} of {count} samples"
    if BOX.match(where):
        return "bounding box of the tile"
    raise ReportError(f"cannot read the point '{where}' of {row['name']}")


# Rows in the datasheet's order

def own_rows(path=reports.CONFIG):
    """Names of the rows that the configuration holds itself, not through its included limits."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {reports.shown(path)}: {error}") from None
    return [entry["name"] for entry in table.get("spec", [])]


def ordered_rows(table, own):
    """(kind, row) for the binding rows, then the stretch rows, then the project's own."""
    found = reports.rows(table)
    unknown = [name for name in own if name not in found]
    if unknown:
        raise ReportError(f"the project rows {', '.join(unknown)} are not in the configuration")
    binding = [("binding", row) for name, row in found.items() if name not in own and not row.get("stretch")]
    stretch = [("stretch", row) for name, row in found.items() if name not in own and row.get("stretch")]
    project = [("project", found[name]) for name in own]
    return binding + stretch + project


# Load on CLK

def farads(text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e-?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ReportError(f"cannot read the capacitance '{text}'")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def clock_load(table, root=ROOT):
    """The capacitor on CLK, which every deck of the configuration's benches must carry alike."""
    decks = [entry["deck"] for entry in table.get("bench", []) if "deck" in entry]
    if not decks:
        raise ReportError("the configuration names no bench deck, so nothing states the load on CLK")
    loads = {}
    for deck in decks:
        path = Path(root) / deck
        if not path.is_file():
            raise ReportError(f"there is no deck {deck}")
        found = [farads(match.group(1)) for match in map(LOAD_LINE.match, path.read_text().splitlines()) if match]
        if len(found) != 1:
            raise ReportError(f"{deck} has {len(found)} cload lines on CLK, not one")
        loads[deck] = found[0]
    if len(set(loads.values())) != 1:
        raise ReportError("the decks load CLK unequally: "
                          + ", ".join(f"{deck} {load * 1e15:g} fF" for deck, load in loads.items()))
    return next(iter(loads.values()))


# ADC clock

def division_ratio(frequency_hz, rate_hz=ADC_RATE_HZ):
    """The whole ratio nearest to a clock over the ADC rate."""
    if not frequency_hz > 0 or not rate_hz > 0:
        raise ReportError(f"no division ratio for {frequency_hz} Hz to {rate_hz} Hz")
    return math.floor(frequency_hz / rate_hz + 0.5)


def divided_rate(frequency_hz, ratio):
    return frequency_hz / ratio


# The longer Monte Carlo

def monte_carlo_name(path=MONTE_CARLO):
    """The run that doc/monte_carlo.md reports, named from its table."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"there is no {reports.shown(path)}")
    table = {}
    for line in path.read_text().splitlines():
        match = RUN_TABLE_ROW.match(line)
        if match:
            table.setdefault(match.group(1), match.group(2).strip())
    missing = [key for key in ("started", "samples", "seed", "commit") if key not in table]
    if missing:
        raise ReportError(f"{reports.shown(path)} has no {', '.join(missing)} in its run table")
    date = re.match(r"\d{4}-\d{2}-\d{2}", table["started"])
    commit = re.match(r"([0-9a-f]{7,40}), (.+)", table["commit"])
    samples = re.fullmatch(r"\d+", table["samples"])
    seed = re.match(r"(-?\d+)\b", table["seed"])
    if not (date and commit and samples and seed):
        raise ReportError(f"cannot read the started, commit, samples or seed of {reports.shown(path)}")
    state = "" if commit.group(2) == "clean" else f" ({commit.group(2)})"
    return (f"Monte Carlo run of commit {commit.group(1)}{state} on {date.group(0)}, "
            f"{samples.group(0)} samples at seed {seed.group(1)}")


# Text

def corners_table(table):
    lines = ["| corner | MOS process | resistors | capacitors | HBT | supply | temperature |",
             "|---|---|---|---|---|---|---|"]
    for corner in table.get("corner", []):
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['res']} | {corner['cap']} | "
                     f"{corner['hbt']} | {corner['vdd']:g} V | {corner['temp']:g} C |")
    return lines


def ranges(table):
    """Supply and temperature ranges of the corners and the frequency row."""
    corners = table.get("corner", [])
    if not corners:
        raise ReportError("the configuration has no corners")
    supplies = [corner["vdd"] for corner in corners]
    swept = reports.rows(table)[FREQUENCY_ROW].get("at", {}).get("temp", [])
    temps = [corner["temp"] for corner in corners] + list(swept)
    return (min(supplies), max(supplies)), (min(temps), max(temps))


def netlist_words(run):
    words = {"layout": "the extracted layout", "schematic": "the schematic"}
    return " and ".join(words.get(name, name) for name in sorted({value.netlist for value in run.values}))


def rows_table(run, table, own):
    lines = ["| row | kind | measures | limit | worst | at | margin | status |",
             "|---|---|---|---|---|---|---|---|"]
    for kind, row in ordered_rows(table, own):
        values = run.figures(row["name"])
        found = worst(row, values)
        unit = row.get("unit", "")
        where = point_text(found.where, table, row, found.value, values)
        lines.append(f"| {row['name']} | {kind} | {row.get('about', '')} | {limit_text(row)} | "
                     f"{with_unit(number(found.value), unit)} | {where} | {with_unit(number(found.margin, 4), unit)} | "
                     f"{'met' if found.met else 'missed'} |")
    return lines


def frequency_table(run, table):
    row = reports.rows(table)[FREQUENCY_ROW]
    temps = row.get("at", {}).get("temp", [])
    corners = [corner["name"] for corner in table.get("corner", [])]
    lines = ["| corner | " + " | ".join(f"{temp:g} C" for temp in temps) + " |", "|---" * (len(temps) + 1) + "|"]
    for corner in corners:
        cells = [f"{run.figure(FREQUENCY_ROW, reports.point(corner, temp)):.3f} MHz" for temp in temps]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def duty_spread(run):
    """Mean and sigma of duty_mismatch, from its two values mean - 3 sigma and mean + 3 sigma."""
    values = run.figures(DUTY_ROW)
    if len(values) != 2:
        raise ReportError(f"the {run.name} holds {len(values)} values of {DUTY_ROW}, "
                          "not mean - 3 sigma and mean + 3 sigma")
    low, high = sorted(value.value for value in values)
    return (low + high) / 2, (high - low) / 6, low, high


def layout_sentence(run, table):
    row = reports.rows(table)[AREA_ROW]
    area = run.figures(AREA_ROW)
    if len(area) != 1:
        raise ReportError(f"the {run.name} holds {len(area)} values of {AREA_ROW}, not one")
    figures = run.report.get("figures", {})
    width, height = figures.get(f"{CELL}.width_um"), figures.get(f"{CELL}.height_um")
    size = f"{width:.2f} x {height:.2f} um, " if width is not None and height is not None else ""
    return (f"The tile measures {size}{number(area[0].value)} um2, {number(margin(row, area[0].value))} um2 "
            f"inside the {number(row['max'])} um2 of the area row (the {run.name}).")


def datasheet(run, table, own, load, monte_carlo):
    """The datasheet's Markdown for a run, its configuration, the project's own rows, the load on CLK in farads
    and the name of the longer Monte Carlo run."""
    rows = reports.rows(table)
    (supply_low, supply_high), (temp_low, temp_high) = ranges(table)
    typical_corner = next(corner for corner in table["corner"] if corner["name"] == TYPICAL[0])
    duty = rows[DUTY_ROW]
    count = duty.get("samples")
    mean, sigma, low, high = duty_spread(run)
    frequency = rows[FREQUENCY_ROW]
    frequencies = run.figures(FREQUENCY_ROW)
    typical_hz = run.figure(FREQUENCY_ROW, reports.point(*TYPICAL)) * 1e6
    ratio = division_ratio(typical_hz)
    nominal = division_ratio(NOMINAL_HZ)
    rate, nominal_rate = divided_rate(typical_hz, ratio), divided_rate(typical_hz, nominal)
    pace = "slow" if nominal_rate < ADC_RATE_HZ else "fast"
    slowest = min(value.value for value in frequencies) * 1e6
    fastest = max(value.value for value in frequencies) * 1e6
    temps = listed(f"{temp:g}" for temp in frequency["at"]["temp"])

    def share(value):
        return f"{(value / ADC_RATE_HZ - 1) * 100:+.2g} %"

    lines = [
        f"Generated by {GENERATOR} from the {run.name}. It must not be edited by hand. Rerun the generator to "
        "change it.",
        "",
        "# Relaxation clock datasheet",
        "",
        f"`{CELL}` is the 10 MHz reference clock of the tag. An emitter-coupled npn13G2 relaxation oscillator sets "
        "the period, and a V_BE/R reference sets its tail currents through a replica-biased mirror. A comparator and "
        "a CMOS buffer turn the core's swing into CLK. Every MOS device is a thick-oxide (hv) device, because the "
        "supply reaches 2.75 V. doc/relaxation_clock.md describes the circuit and the layout.",
        "",
        f"The {run.name} ended in SIGNOFF {run.report['verdict']} (signoff {run.report['version']}).",
        "",
        "## Ports",
        "",
        "| port | direction | function |",
        "|---|---|---|",
        *[f"| {port.name} | {port.direction} | {port.function} |" for port in PORT_TABLE],
        "",
        "## Operating conditions",
        "",
        f"You can run the clock from {supply_low:g} to {supply_high:g} V ({typical_corner['vdd']:g} V typical) "
        f"and from {temp_low:g} to {temp_high:g} C. The figures hold with {load * 1e15:g} fF from CLK to VSS, "
        "which every bench deck places. A larger load slows the edges of CLK and moves its duty.",
        "",
        f"Hold EN low until VDD has reached {supply_low:g} V, and take it low whenever VDD falls below "
        f"{supply_low:g} V. With EN high below {supply_low:g} V the replica loop pulls VCAS down, and the cascodes "
        "Q5 and Q6 see a V_CE past the npn13G2's 1.6 V rating.",
        "",
        "The sign-off runs the rows at the three corners below. A row that names temperatures runs each corner "
        f"at {temps} C in place of the corner's own temperature. {DUTY_ROW} runs at {TYPICAL[0]}, {TYPICAL[1]} C "
        f"alone, and {SUPPLY_ROW} at {listed(rows[SUPPLY_ROW]['corners'])}. Away from {TYPICAL[0]} the duty's "
        "spread grows, and at ff, 85 C, 2.75 V its mean + 3 sigma over mismatch was seen past 2 pp "
        "(doc/relaxation_clock.md, Results).",
        "",
        *corners_table(table),
        "",
        "## Characteristics",
        "",
        f"The figures of this section come from the {run.name}, measured on {netlist_words(run)}. "
        "The binding rows come first, then the stretch rows, which signoff reports without gating its verdict, and "
        "then the project's own rows, which check the hand analysis and the duty measurement.",
        "",
        *rows_table(run, table, own),
        "",
        "The worst figure of a row is its value with the least margin to its limits, and where two values are "
        "equally near, the lower one. The margin is given in the row's unit, and a negative margin marks the row "
        f"as missed. The two values of {DUTY_ROW} are the mean - 3 sigma and the mean + 3 sigma of its {count} "
        f"Monte Carlo samples at {TYPICAL[0]}, and the table shows the one nearer a limit. A point that names a "
        "corner alone runs at that corner's supply and temperature, except that the drift bench runs -40, 27 and "
        "85 C itself at each corner.",
        "",
        "### Frequency",
        "",
        *frequency_table(run, table),
        "",
        "## Monte Carlo and corners",
        "",
        f"The figures and plots of this section come from the {run.name}.",
        "",
        f"The {DUTY_ROW} row runs the oscillation bench at {TYPICAL[0]} with {count} mismatch samples. Their duty "
        f"error has a mean of {mean:+.3f} pp and a sigma of {sigma:.3f} pp, so the mean +- 3 sigma spans "
        f"{low:+.3f} to {high:+.3f} pp against the row's {limit_text(duty)}.",
        "",
        f"![Duty error of the {count} Monte Carlo samples]({IMAGES['duty']})",
        "",
        f"The frequency row's nine points lie between {slowest / 1e6:.3f} and {fastest / 1e6:.3f} MHz "
        f"against its {limit_text(frequency)}.",
        "",
        f"![Frequency against temperature at each corner]({IMAGES['frequency']})",
        "",
        f"[doc/monte_carlo.md](monte_carlo.md) reports a longer Monte Carlo of its own, the {monte_carlo}, "
        "with histograms of the duty and the frequency.",
        "",
        "## Layout",
        "",
        f"![{CELL} tile]({IMAGES['tile']})",
        "",
        "The picture shows the drawn tile before fill, as `make pictures` draws it. " + layout_sentence(run, table),
        "",
        "## ADC clock",
        "",
        f"The tag's ADC clock is divided from CLK to the {ADC_RATE_HZ / 1e3:g} kHz ECG rate. Set the divider to the "
        f"ratio below, the typical frequency (frequency row at {TYPICAL[0]}, {TYPICAL[1]} C, in the {run.name}) "
        f"over {ADC_RATE_HZ / 1e3:g} kHz, rounded to the nearest whole number. The ratio of {nominal}, which a "
        f"{NOMINAL_HZ / 1e6:g} MHz clock would need, would run the ADC {pace} "
        "(doc/design_review.rst, Third review of the plan, finding 16).",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| typical frequency | {typical_hz / 1e6:.3f} MHz |",
        f"| division ratio | {ratio} |",
        f"| ADC rate with {ratio} | {rate:,.1f} Hz ({share(rate)}) |",
        f"| ADC rate with {nominal}, the ratio for {NOMINAL_HZ / 1e6:g} MHz | {nominal_rate:,.1f} Hz "
        f"({share(nominal_rate)}) |",
        "",
        f"Over the nine points of the frequency row the ratio of {ratio} gives {divided_rate(slowest, ratio):,.1f} "
        f"to {divided_rate(fastest, ratio):,.1f} Hz, because the rate follows CLK.",
        "",
    ]
    return "\n".join(lines)


# Run

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and its plots from a signoff run folder.")
    parser.add_argument("folder", type=Path, nargs="?", default=reports.SIGNOFF_RUN)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "views" / "datasheet.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "build" / "views")
    arguments = parser.parse_args(argv)

    # Read the run and everything the text quotes
    print(f"datasheet: reading {reports.shown(arguments.folder)}", flush=True)
    table = reports.configuration()
    run = reports.read_run(arguments.folder, table)
    print(f"datasheet: {run.name}, SIGNOFF {run.report['verdict']}", flush=True)
    load = clock_load(table)
    print(f"datasheet: CLK load {load * 1e15:g} fF in every bench deck", flush=True)
    other = monte_carlo_name()
    print(f"datasheet: longer Monte Carlo is the {other}", flush=True)
    text = datasheet(run, table, own_rows(), load, other)

    # Draw the plots, then write the text
    arguments.plots.mkdir(parents=True, exist_ok=True)
    count = reports.rows(table)[DUTY_ROW]["samples"]
    reports.frequency_plot(arguments.folder, arguments.plots / IMAGES["frequency"], tool="datasheet")
    reports.duty_plot(arguments.folder, arguments.plots / IMAGES["duty"], count, SIGNOFF_SEED, tool="datasheet")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"datasheet: wrote {reports.shown(arguments.output)}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"datasheet: ERROR {error}", flush=True)
        sys.exit(2)
