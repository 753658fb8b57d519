"""Plate and line test structures for klayout-pex."""

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from aeglay import kit
from aeglay.extract import klayout_pex as kpex

TOLERANCE = 0.10
PLATE_SIDES_UM = (5.0, 20.0, 50.0)
LINE_LENGTHS_UM = (20.0, 50.0, 100.0)
LINE_WIDTH_UM = 1.0
PLATE_MARGIN_UM = 5.0
PIN_UM = 1.0
RESISTOR_LENGTH_UM = 100.0

# Structures stand this far apart, well past the 8 um side halo of the kit's extraction rules
PITCH_UM = 40.0

TECH_FILE = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"
NOMINAL = "()"
RULE = re.compile(r"^\s*(defaultareacap|defaultperimeter|defaultoverlap|defaultsideoverlap)\s+(\S+)\s+\S+"
                  r"(?:\s+(\S+)\s+\S+)?\s+([-+0-9.eE]+)\s*$")
RESIST = re.compile(r"^\s*resist\s+\((\w+)\)/\w+\s+([-+0-9.eE]+)\s*$")


class StructureError(RuntimeError):
    """A table, structure or comparison that could not be made."""


@dataclass(frozen=True)
class Structure:
    """One test structure: the nets it is measured between and its hand figure."""
    name: str
    kind: str
    first: str
    second: str
    hand: float
    formula: str


# Kit tables

def kit_tables(path=None):
    """Nominal capacitance and sheet resistance entries of the kit's Magic extraction rules.

    Keys are ('areacap', 'allm1'), ('perimeter', 'allm1'), ('overlap', 'allm2', 'allm1'),
    ('sideoverlap', 'allm2', 'allm1') and ('resist', 'allm2'), in aF/um2, aF/um and mohm/sq as Magic
    states them.
    """
    path = Path(path) if path else kit.kit_root() / TECH_FILE
    if not path.is_file():
        raise StructureError(f"there is no extraction rule file {path}")
    tables = {}
    variants = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("#")[0]
        words = text.split()
        if words[:1] == ["variants"]:
            variants = {variant.strip() for variant in " ".join(words[1:]).split(",")}
            continue
        if variants is None or not (NOMINAL in variants or "*" in variants):
            continue
        match = RULE.match(text)
        if match:
            rule, layer, other, value = match.groups()
            key = (rule.removeprefix("default"), layer) + ((other,) if other else ())
        else:
            match = RESIST.match(text)
            if not match:
                continue
            key, value = ("resist", match.group(1)), match.group(2)
        if key in tables:
            raise StructureError(f"{path}:{number}: {' '.join(key)} is given twice in the nominal rules")
        tables[key] = float(value)
    return tables


def entry(tables, *key):
    if key not in tables:
        raise StructureError(f"the kit's extraction rules have no {' '.join(key)}")
    return tables[key]


# Hand figures

def plate_hand(side, tables):
    """Metal1 plate over substrate, in farads."""
    area, perimeter = entry(tables, "areacap", "allm1"), entry(tables, "perimeter", "allm1")
    return (side * side * area + 4 * side * perimeter) * 1e-18


def line_hand(length, width, tables, upper="allm2", lower="allm1", fringe_from="allm2"):
    """A line over (or under) a wider plate: the overlap and the fringe of the line's edges, in farads."""
    area = entry(tables, "overlap", upper, lower)
    fringe = entry(tables, "sideoverlap", fringe_from, lower if fringe_from == upper else upper)
    return (length * width * area + 2 * (length + width) * fringe) * 1e-18


def resistor_hand(length, width, tables, layer="allm2"):
    """A line between pins at its ends, counted from pin centre to pin centre, in ohms."""
    return entry(tables, "resist", layer) * 1e-3 * (length - PIN_UM) / width


def structures(tables):
    """The capacitance and resistance structures with their hand figures."""
    found = []
    for side in PLATE_SIDES_UM:
        name = f"PLATE{side:g}"
        found.append(Structure(name, "plate", name, "VSUBS", plate_hand(side, tables),
                               f"{side:g}^2 x areacap + 4 x {side:g} x perimeter (Metal1)"))
    for length in LINE_LENGTHS_UM:
        found.append(Structure(f"LINE{length:g}", "line", f"LINE{length:g}", f"UNDER{length:g}",
                               line_hand(length, LINE_WIDTH_UM, tables),
                               f"{length:g} x {LINE_WIDTH_UM:g} x overlap + 2 x ({length:g} + {LINE_WIDTH_UM:g}) "
                               "x sideoverlap (Metal2 over Metal1)"))
    length = LINE_LENGTHS_UM[-1]
    found.append(Structure(f"SWAPPED{length:g}", "swapped", f"SWAPPED{length:g}", f"OVER{length:g}",
                           line_hand(length, LINE_WIDTH_UM, tables, fringe_from="allm1"),
                           f"{length:g} x {LINE_WIDTH_UM:g} x overlap + 2 x ({length:g} + {LINE_WIDTH_UM:g}) "
                           "x sideoverlap (Metal1 under Metal2)"))
    for layer, metal in (("allm1", 1), ("allm2", 2)):
        found.append(Structure(f"RES{metal}", "resistor", f"RES{metal}A", f"RES{metal}B",
                               resistor_hand(RESISTOR_LENGTH_UM, LINE_WIDTH_UM, tables, layer),
                               f"resist x ({RESISTOR_LENGTH_UM:g} - {PIN_UM:g}) / {LINE_WIDTH_UM:g} (Metal{metal})"))
    return found


# Layouts

def box(x, y, width, height):
    return db.Box(round(x / kit.DBU_UM), round(y / kit.DBU_UM), round((x + width) / kit.DBU_UM),
                  round((y + height) / kit.DBU_UM))


def label(cell, layer, text, x, y):
    cell.shapes(layer).insert(db.Text(text, db.Trans(db.Vector(round(x / kit.DBU_UM), round(y / kit.DBU_UM)))))


def draw(path, kind):
    """Draw the capacitance structures (kind 'capacitance') or the resistor lines (kind 'resistance')."""
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell(f"{kind}_structures")
    metal = {number: layout.layer(*kit.layer(f"Metal{number}")) for number in (1, 2)}
    text = {number: layout.layer(*kit.layer(f"Metal{number}.text")) for number in (1, 2)}
    pin = {number: layout.layer(*kit.layer(f"Metal{number}.pin")) for number in (1, 2)}
    x = 0.0
    if kind == "capacitance":
        # Metal1 plates over substrate
        for side in PLATE_SIDES_UM:
            top.shapes(metal[1]).insert(box(x, 0, side, side))
            label(top, text[1], f"PLATE{side:g}", x + side / 2, side / 2)
            x += side + PITCH_UM

        # Metal2 lines over Metal1 plates, and one Metal1 line under a Metal2 plate
        cases = [(length, 2, 1, "LINE", "UNDER") for length in LINE_LENGTHS_UM]
        cases.append((LINE_LENGTHS_UM[-1], 1, 2, "SWAPPED", "OVER"))
        y = max(PLATE_SIDES_UM) + PITCH_UM
        for length, line_metal, plate_metal, line_name, plate_name in cases:
            plate_height = LINE_WIDTH_UM + 2 * PLATE_MARGIN_UM
            top.shapes(metal[plate_metal]).insert(box(0, y, length + 2 * PLATE_MARGIN_UM, plate_height))
            top.shapes(metal[line_metal]).insert(box(PLATE_MARGIN_UM, y + PLATE_MARGIN_UM, length, LINE_WIDTH_UM))
            label(top, text[plate_metal], f"{plate_name}{length:g}", PLATE_MARGIN_UM / 2, y + PLATE_MARGIN_UM / 2)
            label(top, text[line_metal], f"{line_name}{length:g}", PLATE_MARGIN_UM + length / 2,
                  y + PLATE_MARGIN_UM + LINE_WIDTH_UM / 2)
            y += plate_height + PITCH_UM
    elif kind == "resistance":
        # Metal1 and Metal2 lines with a pin at each end
        for number in (1, 2):
            y = (number - 1) * PITCH_UM
            top.shapes(metal[number]).insert(box(0, y, RESISTOR_LENGTH_UM, LINE_WIDTH_UM))
            for end, offset in (("A", 0.0), ("B", RESISTOR_LENGTH_UM - PIN_UM)):
                top.shapes(pin[number]).insert(box(offset, y, PIN_UM, LINE_WIDTH_UM))
                label(top, text[number], f"RES{number}{end}", offset + PIN_UM / 2, y + LINE_WIDTH_UM / 2)
    else:
        raise StructureError(f"there is no structure kind '{kind}'")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# Figures of klayout-pex

def resistance_between(elements, first, second):
    """Resistance between two nodes of the extracted resistor network, in ohms."""
    resistors = [element for element in elements if element.ohms is not None]
    nodes = sorted({node for element in resistors for node in (element.first, element.second)})
    if first not in nodes or second not in nodes:
        raise StructureError(f"the resistor network does not reach both {first} and {second}")
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for element in resistors:
        if element.ohms <= 0:
            raise StructureError(f"the resistor {element.name} has {element.ohms} ohm")
        a, b = index[element.first], index[element.second]
        conductance[a, a] += 1 / element.ohms
        conductance[b, b] += 1 / element.ohms
        conductance[a, b] -= 1 / element.ohms
        conductance[b, a] -= 1 / element.ohms

    # Hold the second node at 0 V and drive 1 A into the first
    keep = [number for number in range(len(nodes)) if number != index[second]]
    current = numpy.zeros(len(keep))
    current[keep.index(index[first])] = 1.0
    try:
        voltages = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current)
    except numpy.linalg.LinAlgError as error:
        raise StructureError(f"{first} and {second} are not joined by resistors") from error
    return float(voltages[keep.index(index[first])])


def extracted(structure, elements):
    """klayout-pex's figure of one structure, in farads or ohms."""
    if structure.kind == "resistor":
        return resistance_between(elements, structure.first, structure.second)
    value = kpex.capacitance_between(elements, structure.first, structure.second)
    if value <= 0:
        raise StructureError(f"klayout-pex gives no capacitance between {structure.first} and {structure.second}")
    return value


def within(value, hand, tolerance=TOLERANCE):
    """Whether a figure lies within the tolerance of its hand figure, and their ratio."""
    if not hand > 0:
        raise StructureError(f"the hand figure {hand} is not positive")
    ratio = value / hand
    return abs(ratio - 1) <= tolerance, ratio


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold klayout-pex to hand figures on plate and line structures.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--table", type=Path, help="also write the comparison to this CSV table")
    arguments = parser.parse_args(argv)

    tables = kit_tables()
    elements = {}
    for kind, mode in (("capacitance", "CC"), ("resistance", "RC")):
        gds = draw(arguments.out / f"{kind}.gds", kind)
        table, _ = kpex.extract(gds, arguments.out / kind, mode=mode)
        elements[kind] = kpex.read_table(table)

    rows = []
    failed = 0
    for structure in structures(tables):
        value = extracted(structure, elements["resistance" if structure.kind == "resistor" else "capacitance"])
        passed, ratio = within(value, structure.hand)
        failed += not passed
        unit, scale = ("ohm", 1.0) if structure.kind == "resistor" else ("fF", 1e15)
        print(f"structures: {structure.name:<11} hand {structure.hand * scale:8.3f} {unit:<3} klayout-pex "
              f"{value * scale:8.3f} {unit:<3} ratio {ratio:.3f} {'pass' if passed else 'FAIL'}", flush=True)
        rows.append({"structure": structure.name, "formula": structure.formula, "unit": unit,
                     "hand": f"{structure.hand * scale:.4f}", "klayout_pex": f"{value * scale:.4f}",
                     "ratio": f"{ratio:.4f}", "result": "pass" if passed else "fail"})
    if arguments.table:
        with open(arguments.table, "w", newline="") as stream:
            stream.write("# Written by python -m aeglay.extract.structures\n")
            writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    print(f"structures: {len(rows) - failed} of {len(rows)} within {TOLERANCE:.0%} of the hand figure", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StructureError, kpex.ExtractionError, kit.KitError) as error:
        print(f"structures: ERROR {error}", flush=True)
        sys.exit(2)
