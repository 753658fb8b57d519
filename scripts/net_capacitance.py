"""Wiring capacitance of nets in an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

GROUND = ("VSS", "0", "untied_substrate")
LIMIT_PCT = 10.0
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


class CapacitanceError(RuntimeError):
    """A netlist that cannot be read, or a net that it does not hold."""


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


def capacitors(path):
    """Every capacitor of a netlist as (first node, second node, farads), continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"there is no netlist {path}")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    found = []
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].upper() != "C":
            continue
        if len(words) < 4 or "=" in words[3]:
            raise CapacitanceError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'")
        found.append((words[1], words[2], value(words[3], f"{path}:{number}")))
    if not found:
        raise CapacitanceError(f"{path} holds no capacitor")
    return found


def summary(path, nets, ground=GROUND):
    """Capacitance of each net to the ground nets and to each other named net, in farads."""
    table = capacitors(path)
    seen = {node for first, second, _ in table for node in (first, second)}
    missing = [net for net in nets if net not in seen]
    if missing:
        raise CapacitanceError(f"{path} has no capacitor on {', '.join(missing)}")
    result = {net: {"ground": 0.0, **{other: 0.0 for other in nets if other != net}} for net in nets}
    for first, second, farads in table:
        for here, there in ((first, second), (second, first)):
            if here not in result:
                continue
            if there in ground:
                result[here]["ground"] += farads
            elif there in result[here]:
                result[here][there] += farads
    return result


def difference_pct(first, second):
    """The difference of two capacitances over their mean, in %."""
    mean = (first + second) / 2
    if mean <= 0:
        raise CapacitanceError("the nets have no capacitance to ground to compare")
    return 100 * abs(first - second) / mean


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the wiring capacitance of nets in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+", help="nets to sum; two nets are also compared")
    parser.add_argument("--ground", default=",".join(GROUND), help="nets counted as ground, comma-separated")
    parser.add_argument("--limit", type=float, default=LIMIT_PCT, help="largest difference of two nets, %%")
    arguments = parser.parse_args(argv)
    try:
        result = summary(arguments.netlist, arguments.nets, tuple(arguments.ground.split(",")))
        for net, sums in result.items():
            others = ", ".join(f"{sums[other] * 1e15:.3f} fF to {other}" for other in sums if other != "ground")
            print(f"net_capacitance: {net}: {sums['ground'] * 1e15:.3f} fF to {arguments.ground}"
                  + (f", {others}" if others else ""), flush=True)
        if len(arguments.nets) == 2:
            first, second = (result[net]["ground"] for net in arguments.nets)
            difference = difference_pct(first, second)
            verdict = "FAIL" if difference > arguments.limit else "PASS"
            print(f"net_capacitance: {verdict} {arguments.nets[0]} and {arguments.nets[1]} differ by {difference:.2f} % "
                  f"to ground (limit {arguments.limit:g} %)", flush=True)
            return 1 if verdict == "FAIL" else 0
    except CapacitanceError as error:
        print(f"net_capacitance: ERROR {error}", flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
