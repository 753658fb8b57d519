"""Labels of probed nets on a tile."""

import argparse
import os
import re
import sys

import klayout.db as db

from aeglay import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
INSTANCE = re.compile(r"^\s*(x\S+)\s+(.*?)\s+(\S+)\s*$", re.IGNORECASE)


class LabelError(RuntimeError):
    """A deck or a layout that cannot be read, so nothing was checked."""


def probed_nets(deck_path, cell):
    """The inner nets of the cell that a deck reaches by name (xdut.NET), in upper case.

    Only decks that place the cell are read, and a deck that places it under no instance name
    cannot be read.
    """
    try:
        text = open(deck_path).read()
    except OSError as error:
        raise LabelError(f"cannot read deck {deck_path}: {error.strerror}") from error
    instances = []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(3).lower() == cell.lower():
            instances.append(match.group(1))
    if not instances:
        return set()
    nets = set()
    for instance in instances:
        for name in re.findall(rf"\b{re.escape(instance)}\.([A-Za-z_][A-Za-z0-9_]*)", text, re.IGNORECASE):
            nets.add(name.upper())
    return nets


def labels(gds_path, cell_name):
    """The text labels of the top cell on each metal, with whether each one lies on that metal.

    Returns a map from the upper-case name to the metals on which it stands on a shape.
    """
    if not os.path.isfile(gds_path):
        raise LabelError(f"no layout at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise LabelError(f"cannot read {gds_path}: {error}") from error
    top = layout.cell(cell_name)
    if top is None:
        raise LabelError(f"{gds_path} has no cell {cell_name}")
    found = {}
    for metal in METALS:
        text_layer = layout.find_layer(*kit.layer(metal + ".text"))
        if text_layer is None:
            continue
        metal_layer = layout.find_layer(*kit.layer(metal))
        shapes = db.Region(top.begin_shapes_rec(metal_layer)) if metal_layer is not None else db.Region()
        for text in top.shapes(text_layer).each():
            if not text.is_text():
                continue
            point = db.Point(text.text.trans.disp.x, text.text.trans.disp.y)
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            on_metal = not (spot & shapes).is_empty()
            found.setdefault(text.text_string.upper(), {})[metal] = on_metal
    return found


def check(gds_path, cell, decks):
    """Return the problems: a probed net without a label in the top cell, or a label off its metal."""
    present = labels(gds_path, cell)
    problems = []
    wanted = {}
    for deck in decks:
        for net in probed_nets(deck, cell):
            wanted.setdefault(net, []).append(os.path.basename(deck))
    if not wanted:
        raise LabelError(f"no deck places {cell} and probes a net inside it, so nothing was checked")
    for net in sorted(wanted):
        if net not in present:
            problems.append(f"{net}, probed by {', '.join(sorted(set(wanted[net])))}, has no label in the top cell "
                            f"of {os.path.basename(gds_path)}")
        elif not any(present[net].values()):
            problems.append(f"the label {net} lies on no shape of its metal ({', '.join(sorted(present[net]))})")
    return problems, sorted(wanted)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every net that a deck probes inside a cell is labelled on the "
                                                 "cell's top level.")
    parser.add_argument("gds")
    parser.add_argument("decks", nargs="+")
    parser.add_argument("--cell", default="relaxation_clock")
    arguments = parser.parse_args(argv)
    print(f"labels: checking {arguments.gds} against {len(arguments.decks)} decks", flush=True)
    try:
        problems, nets = check(arguments.gds, arguments.cell, arguments.decks)
    except LabelError as error:
        print(f"labels: ERROR {error}", flush=True)
        return 2
    for problem in problems:
        print(f"labels: FAIL {problem}", flush=True)
    if problems:
        return 1
    print(f"labels: PASS {len(nets)} probed nets labelled: {' '.join(nets)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
