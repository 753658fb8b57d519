"""Wiring capacitance of nets in an extracted netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

GROUND = ("VSS", "0", "untied_substrate")
LIMIT_PCT = 10.0
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")

# The switching nets of the core in pairs of the two sides
CORE_PAIRS = (("E1", "E2"), ("B1", "B2"), ("C1", "C2"), ("L1", "L2"), ("T1", "T2"))
CORE_NETS = tuple(net for pair in CORE_PAIRS for net in pair)
OTHER_SIDE = {**dict(CORE_PAIRS), **{second: first for first, second in CORE_PAIRS}}


class CapacitanceError(RuntimeError):
    """A netlist that cannot be read, or a net that it does not hold."""


@dataclass(frozen=True)
class NetWiring:
    """Wiring of one net in farads: to ground, to the same net of the other side, and every capacitor on it."""
    ground: float
    other_side: float
    total: float


def value(text, where):
    """A SPICE number in farads, with an optional scale letter such as f or p."""
    match = NUMBER.match(text)
    if not match:
        raise CapacitanceError(f"{where}: '{text}' is not a capacitance")
    number, suffix = float(match.group(1)), match.group(2).lower()
    # Drop a unit F after a scale letter, as in 13.6fF or 2pF; a lone f is femto, as SPICE reads it
    if len(suffix) == 2 and suffix.endswith("f"):
        suffix = suffix[0]
    if not suffix:
        return number
    if suffix not in UNITS:
        raise CapacitanceError(f"{where}: '{text}' has an unknown scale '{match.group(2)}'")
    return number * UNITS[suffix]


def statements(path):
    """The lines of a netlist as (line number, text), continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"there is no netlist {path}")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CapacitanceError(f"cannot read the netlist {path}: {error.strerror}") from error
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def capacitors(path):
    """Every capacitor of a netlist as (first node, second node, farads).

    A netlist without any capacitor gives an empty list, as a schematic does.
    """
    found = []
    for number, line in statements(path):
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].upper() != "C":
            continue
        if len(words) < 4 or "=" in words[3]:
            raise CapacitanceError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'")
        found.append((words[1], words[2], value(words[3], f"{path}:{number}")))
    return found


def summary(path, nets, ground=GROUND):
    """Capacitance of each net to the ground nets and to each other named net, in farads.

    Net names compare without case, because Magic writes some nets in lower case. The result is keyed
    by the names as given.
    """
    return sums_of(capacitors(path), path, nets, ground)


def sums_of(table, path, nets, ground=GROUND):
    """summary() of a netlist's capacitors already read, path naming it in errors."""
    if not table:
        raise CapacitanceError(f"{path} holds no capacitor")
    keys = {net.lower(): net for net in nets}
    grounds = {net.lower() for net in ground}
    seen = {node.lower() for first, second, _ in table for node in (first, second)}
    missing = [net for net in nets if net.lower() not in seen]
    if missing:
        raise CapacitanceError(f"{path} has no capacitor on {', '.join(missing)}")
    result = {net: {"ground": 0.0, "total": 0.0, **{other: 0.0 for other in nets if other != net}} for net in nets}
    for first, second, farads in table:
        first, second = first.lower(), second.lower()
        if first == second:
            continue
        for here, there in ((first, second), (second, first)):
            if here not in keys:
                continue
            sums = result[keys[here]]
            sums["total"] += farads
            if there in grounds:
                sums["ground"] += farads
            elif there in keys and keys[there] in sums:
                sums[keys[there]] += farads
    return result


def core_wiring(path, ground=GROUND):
    """NetWiring of each of the core's ten switching nets, or None for a schematic.

    A schematic holds no capacitor but still names every one of the ten nets, so an empty or cut
    netlist fails rather than passing for one.
    """
    table = capacitors(path)
    if not table:
        words = {word.lower() for _, line in statements(path) if not line.lstrip().startswith("*")
                 for word in line.split()}
        missing = [net for net in CORE_NETS if net.lower() not in words]
        if missing:
            raise CapacitanceError(f"{path} holds no capacitor and does not name {', '.join(missing)}, "
                                   "so it is neither an extraction nor the schematic")
        return None
    sums = sums_of(table, path, CORE_NETS, ground)
    return {net: NetWiring(sums[net]["ground"], sums[net][OTHER_SIDE[net]], sums[net]["total"]) for net in CORE_NETS}


def difference_pct(first, second):
    """The difference of two capacitances over their mean, in %."""
    mean = (first + second) / 2
    if mean <= 0:
        raise CapacitanceError("the nets have no capacitance to ground to compare")
    return 100 * abs(first - second) / mean


def balanced(first, second, limit=LIMIT_PCT):
    """Whether two capacitances differ by no more than limit % of their mean, and the difference."""
    difference = difference_pct(first, second)
    return difference <= limit, difference
