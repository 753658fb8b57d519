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


def contact_gap_limit():
    """Return the longest gap allowed between neighbouring ring contacts, in database units.

    The figure is the kit's latch-up value LU_d (a substrate tie's Activ may reach at most 6 um beyond a
    contact, rule LU.d1). The gap itself is held to that value, not to twice it, to leave room for the
    ring's width across the stretch.
    """
    return kit.rule_dbu("LU_d")


def enclosing_frame(region, pair):
    """Return the first polygon of a merged region that has a hole holding every point of the pair."""
    for polygon in region.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (pair - inside).is_empty():
                return polygon, hole
    return None, None


def ring_sides(polygon, hole):
    """Split a rectangular frame into its four sides, each with the corner squares at both of its ends."""
    outer = polygon.bbox()
    inner = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
    return {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), True),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), True),
        "left": (db.Box(outer.left, outer.bottom, inner.left, outer.top), False),
        "right": (db.Box(inner.right, outer.bottom, outer.right, outer.top), False),
    }


def is_rectangular_frame(polygon, hole):
    return (polygon.holes() == 1 and db.Polygon(list(polygon.each_point_hull())).is_box()
            and db.Polygon(list(polygon.each_point_hole(hole))).is_box())


def largest_gap(side, horizontal, contacts):
    """Return the contact count and the longest stretch of a side, ends included, with no contact over it."""
    start, stop = (side.left, side.right) if horizontal else (side.bottom, side.top)
    spans = []
    for contact in contacts.each():
        box = contact.bbox()
        if side.contains(box.center()):
            spans.append((box.left, box.right) if horizontal else (box.bottom, box.top))
    spans.sort()
    gap = 0
    reached = start
    for low, high in spans:
        gap = max(gap, low - reached)
        reached = max(reached, high)
    gap = max(gap, stop - reached)
    return len(spans), gap


def check_ring(layout, top, netlist, regions, units, group, notes=None):
    """The pair must sit in a closed pSD Activ ring under a closed Metal1 ring, contacted on all four sides."""
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    implant = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("pSD"))))
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Cont"))))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal1"))))
    pair = db.Region()
    for unit in units:
        pair.insert(db.Box(unit.x - 1, unit.y - 1, unit.x + 1, unit.y + 1))

    # Diffusion ring
    polygon, hole = enclosing_frame((activ & implant).merged(), pair)
    if polygon is None:
        return [f"{group.name}: no guard ring, no closed pSD Activ shape has a hole that holds the pair"]
    if not is_rectangular_frame(polygon, hole):
        return [f"{group.name}: the guard ring is not a rectangular frame, so its sides cannot be checked"]
    ring = db.Region(polygon)

    # Metal ring over the diffusion
    metal_polygon, _ = enclosing_frame((metal & ring).merged(), pair)
    if metal_polygon is None:
        return [f"{group.name}: the guard ring's Metal1 is not one closed shape around the pair"]
    tied = contacts.inside(ring & db.Region(metal_polygon))
    if tied.is_empty():
        return [f"{group.name}: the ring around the pair has no contact under Metal1"]
    net = net_at(netlist, regions, "Metal1", next(tied.each()).bbox().center())
    if net != group.ring_net:
        return [f"{group.name}: the ring around the pair is on {net}, not {group.ring_net}"]

    # Contacts along each side
    problems = []
    limit = contact_gap_limit()
    for name, (side, horizontal) in ring_sides(polygon, hole).items():
        count, gap = largest_gap(side, horizontal, tied)
        if count == 0:
            problems.append(f"{group.name}: the {name} side of the guard ring has no contact under Metal1")
        elif gap > limit:
            problems.append(f"{group.name}: the {name} side of the guard ring has a {um(gap)} um stretch "
                            f"without a contact, over the {um(limit)} um limit")
        if notes is not None:
            notes.append(f"{name} side: {count} contacts, largest gap {um(gap)} um (limit {um(limit)} um)")
    return problems


def check(gds_path, record_path, notes=None):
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
        problems += check_ring(layout, top, netlist, regions, units, group, notes)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Matching checks on a generated layout and its record.")
    parser.add_argument("gds")
    parser.add_argument("--record", help="the primitive's record (default: beside the GDS, .json)")
    arguments = parser.parse_args(argv)
    record_path = arguments.record or os.path.splitext(arguments.gds)[0] + ".json"
    print(f"matching: checking {arguments.gds}", flush=True)
    notes = []
    try:
        problems = check(arguments.gds, record_path, notes)
    except (MatchingError, records.RecordError, kit.KitError) as error:
        print(f"matching: ERROR {error}", flush=True)
        return 2
    for note in notes:
        print(f"matching: {note}", flush=True)
    for problem in problems:
        print(f"matching: FAIL {problem}", flush=True)
    if problems:
        return 1
    print("matching: PASS centroids, dummies and guard ring", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
