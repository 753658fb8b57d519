"""Matching checks on generated layouts."""

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from aeglay import kit, record as records


class MatchingError(RuntimeError):
    """The layout or its record cannot be read, so nothing was checked."""


@dataclass
class Unit:
    """One npn13G2 of a matched group, as found in the layout."""
    x: int             # emitter window centre, database units
    y: int
    nets: dict         # terminal to net name
    role: str = ""


# Connectivity through the metal stack

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def load(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise MatchingError(f"no layout at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise MatchingError(f"cannot read {gds_path}: {error}") from error
    top = layout.cell(cell_name)
    if top is None:
        raise MatchingError(f"{gds_path} has no cell {cell_name}")
    return layout, top


def connectivity(layout, top):
    """Extract the nets of the metal stack, named by the text labels on each metal."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in STACK:
        regions[name] = netlist.make_layer(layout.layer(*kit.layer(name)), name)
    for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        netlist.connect(regions[lower])
        netlist.connect(regions[via])
        netlist.connect(regions[lower], regions[via])
        netlist.connect(regions[via], regions[upper])
    netlist.connect(regions[STACK[-1]])
    for name in STACK[0::2]:
        labels = netlist.make_text_layer(layout.layer(*kit.layer(name + ".text")), name + "_text")
        netlist.connect(regions[name], labels)
    netlist.extract_netlist()
    return netlist, regions


def net_at(netlist, regions, metal, point):
    net = netlist.probe_net(regions[metal], point)
    if net is None:
        return None
    return net.name or f"unnamed net {net.expanded_name()}"


# Units and their roles

def find_units(layout, top, netlist, regions):
    """Find every npn13G2 by its emitter window and read the nets of its C, B and E labels."""
    window_layer = layout.layer(*kit.layer("EmWind"))
    text_layer = layout.layer(*kit.layer("TEXT.drawing"))
    units = []
    shapes = top.begin_shapes_rec(window_layer)
    while not shapes.at_end():
        transform = shapes.trans()
        centre = shapes.shape().bbox().transformed(transform).center()
        owner = layout.cell(shapes.cell_index())
        nets = {}
        for text in owner.shapes(text_layer).each():
            if not text.is_text() or text.text_string not in ("C", "B", "E"):
                continue
            point = transform * db.Point(text.text.trans.disp.x, text.text.trans.disp.y)
            metal = "Metal2" if text.text_string == "E" else "Metal1"
            nets[text.text_string] = net_at(netlist, regions, metal, point)
        if sorted(nets) != ["B", "C", "E"]:
            raise MatchingError(f"npn13G2 at {centre.x * kit.DBU_UM:.3f}, {centre.y * kit.DBU_UM:.3f} um "
                                f"shows no C, B and E labels")
        units.append(Unit(centre.x, centre.y, nets))
        shapes.next()
    return units


def assign_roles(units, group):
    """Name each unit's device from its nets; a unit with every terminal on the dummy net is a dummy."""
    problems = []
    for unit in units:
        if all(net == group.dummy_net for net in unit.nets.values()):
            unit.role = "dummy"
            continue
        for device, nets in group.devices.items():
            if all(unit.nets.get(terminal) == net for terminal, net in nets.items()):
                unit.role = device
        if not unit.role:
            problems.append(f"unit at {um(unit.x)}, {um(unit.y)} um is wired to "
                            f"C={unit.nets['C']} B={unit.nets['B']} E={unit.nets['E']}, which is no device of {group.name}")
    return problems


def um(value):
    return f"{value * kit.DBU_UM:.3f}"


# Checks

def check_dummies(units):
    """Every row, a run of units at one emitter height, must begin and end with a dummy."""
    problems = []
    rows = {}
    for unit in units:
        rows.setdefault(unit.y, []).append(unit)
    for y, row in sorted(rows.items()):
        row.sort(key=lambda unit: unit.x)
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if unit.role != "dummy":
                problems.append(f"row at y={um(y)} um: no dummy at the {end} end ({unit.role} at x={um(unit.x)} um)")
    return problems


def check_centroids(units, group):
    """The emitter centroids of all devices must coincide exactly, on the grid."""
    problems = []
    sums = {}
    for unit in units:
        if unit.role in group.devices:
            count, x, y = sums.get(unit.role, (0, 0, 0))
            sums[unit.role] = (count + 1, x + unit.x, y + unit.y)
    missing = [device for device in group.devices if device not in sums]
    if missing:
        return [f"{group.name}: no unit of {', '.join(missing)}"]
    reference = next(iter(group.devices))
    count0, x0, y0 = sums[reference]
    for device, (count, x, y) in sums.items():
        if count != count0:
            problems.append(f"{group.name}: {device} has {count} units and {reference} has {count0}")
        # Compare the sums cross-multiplied, so that no rounding hides a single grid step
        if x * count0 != x0 * count or y * count0 != y0 * count:
            problems.append(f"{group.name}: centroid of {device} at {um(x / count)}, {um(y / count)} um "
                            f"differs from {reference} at {um(x0 / count0)}, {um(y0 / count0)} um")
    return problems


def check_ring(layout, top, netlist, regions, units, group):
    """A closed pSD Activ ring with contacts and Metal1 on the ring net must hold every unit in one hole."""
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    implant = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("pSD"))))
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Cont"))))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal1"))))
    rings = (activ & implant).merged()
    pair = db.Region()
    for unit in units:
        pair.insert(db.Box(unit.x - 1, unit.y - 1, unit.x + 1, unit.y + 1))
    for polygon in rings.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if not (pair - inside).is_empty():
                continue
            ring = db.Region(polygon)
            tied = contacts & ring & metal
            if tied.is_empty():
                return [f"{group.name}: the ring around the pair has no contact under Metal1"]
            net = net_at(netlist, regions, "Metal1", next(tied.each()).bbox().center())
            if net != group.ring_net:
                return [f"{group.name}: the ring around the pair is on {net}, not {group.ring_net}"]
            return []
    return [f"{group.name}: no guard ring, no closed pSD Activ shape has a hole that holds the pair"]


def check(gds_path, record_path):
    """Run every matching check on one layout; return the list of problems."""
    if not os.path.isfile(gds_path):
        raise MatchingError(f"no layout at {gds_path}")
    primitive = records.read(record_path)
    layout, top = load(gds_path, primitive.cell)
    netlist, regions = connectivity(layout, top)
    units = find_units(layout, top, netlist, regions)
    if not units:
        raise MatchingError(f"{primitive.cell} holds no npn13G2")
    problems = []
    for group in primitive.groups:
        if group.kind != "npn_common_centroid":
            raise MatchingError(f"group {group.name} is of unknown kind {group.kind}")
        problems += assign_roles(units, group)
        problems += check_dummies(units)
        problems += check_centroids(units, group)
        problems += check_ring(layout, top, netlist, regions, units, group)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Matching checks on a generated layout and its record.")
    parser.add_argument("gds")
    parser.add_argument("--record", help="the primitive's record (default: beside the GDS, .json)")
    arguments = parser.parse_args(argv)
    record_path = arguments.record or os.path.splitext(arguments.gds)[0] + ".json"
    print(f"matching: checking {arguments.gds}", flush=True)
    try:
        problems = check(arguments.gds, record_path)
    except (MatchingError, records.RecordError, kit.KitError) as error:
        print(f"matching: ERROR {error}", flush=True)
        return 2
    for problem in problems:
        print(f"matching: FAIL {problem}", flush=True)
    if problems:
        return 1
    print("matching: PASS centroids, dummies and guard ring", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
