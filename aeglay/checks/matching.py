"""Matching checks on generated layouts."""

import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from aeglay import kit, record as records


class MatchingError(RuntimeError):
    """The layout or its record cannot be read, so nothing was checked."""


@dataclass
class Unit:
    """One device unit of a cell, as found in the layout."""
    x: int             # centre of the emitter windows, channel, resistor body or MIM, database units
    y: int
    nets: dict         # terminal to net; a MOS unit has G and its diffusions D1 and D2, an rppd A and B
    kind: str = "npn"
    role: str = ""
    activ: db.Region = field(default=None, repr=False)
    extent: tuple = (0, 0)   # left and right of the unit's body, for the spacing in its row


# Connectivity through the metal stack, with the gate poly reached through contacts

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]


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
    """Extract the nets of the metal stack and the gate poly, named by the text labels on each metal.

    Activ is left out, because a transistor's source and drain share one Activ shape.
    """
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in STACK + ["GatPoly", "Cont"]:
        regions[name] = netlist.make_layer(layout.layer(*kit.layer(name)), name)
    for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        netlist.connect(regions[lower])
        netlist.connect(regions[via])
        netlist.connect(regions[lower], regions[via])
        netlist.connect(regions[via], regions[upper])
    netlist.connect(regions[STACK[-1]])
    netlist.connect(regions["GatPoly"])
    netlist.connect(regions["Cont"])
    netlist.connect(regions["GatPoly"], regions["Cont"])
    netlist.connect(regions["Cont"], regions["Metal1"])
    for name in STACK[0::2]:
        labels = netlist.make_text_layer(layout.layer(*kit.layer(name + ".text")), name + "_text")
        netlist.connect(regions[name], labels)
    netlist.extract_netlist()
    return netlist, regions


def net_at(netlist, regions, layer, point):
    net = netlist.probe_net(regions[layer], point)
    if net is None:
        return None
    return net.name or f"unnamed net {net.expanded_name()}"


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def polygons(region_):
    # Count the polygons themselves, since count() can report the shapes before merging
    return list(region_.each())


# Units

# The npn13G2 PCell draws its pSD ring 0.90 um beyond its TRANS marker on every side, and nothing further
# out, so the marker widened by this much is the outline of the placed PCell
NPN_OUTLINE_MARGIN_UM = 0.9


def find_npn_units(layout, top, netlist, regions):
    """Find every npn13G2 by its TRANS marker and the emitter windows in it, and read the nets of its C, B
    and E labels.

    Only the drawn shapes are read, through the hierarchy or in a flat cell alike, so a layout that was
    flattened is judged on the same geometry as the cell that holds the kit's PCells.
    """
    markers = polygons(region(layout, top, "TRANS"))
    windows = region(layout, top, "EmWind")
    stray = windows.outside(db.Region(markers))
    if not stray.is_empty():
        centre = stray.bbox().center()
        raise MatchingError(f"emitter window at {um(centre.x)}, {um(centre.y)} um lies in no npn13G2 TRANS marker")
    text_layer = layout.layer(*kit.layer("TEXT.drawing"))
    margin = round(NPN_OUTLINE_MARGIN_UM / kit.DBU_UM)

    units = []
    for marker in markers:
        inside = polygons(windows.inside(db.Region(marker)))
        if not inside:
            continue
        centre_x = sum(polygon.bbox().center().x for polygon in inside)
        centre_y = sum(polygon.bbox().center().y for polygon in inside)
        if centre_x % len(inside) or centre_y % len(inside):
            raise MatchingError(f"npn13G2 at {um(centre_x / len(inside))}, {um(centre_y / len(inside))} um has "
                                f"its emitter centre off the database grid")
        x, y = centre_x // len(inside), centre_y // len(inside)
        labels = {}
        texts = top.begin_shapes_rec_touching(text_layer, marker.bbox())
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text_string in ("C", "B", "E"):
                point = texts.trans() * db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                if marker.inside(point):
                    labels.setdefault(shape.text_string, []).append(point)
            texts.next()
        if sorted(labels) != ["B", "C", "E"]:
            raise MatchingError(f"npn13G2 at {um(x)}, {um(y)} um shows no C, B and E labels")
        if any(len(points) > 1 for points in labels.values()):
            shown = ", ".join(f"{len(points)} {name}" for name, points in sorted(labels.items()))
            raise MatchingError(f"npn13G2 at {um(x)}, {um(y)} um has {shown} labels in its TRANS marker, "
                                f"so it is more than one device")
        nets = {name: net_at(netlist, regions, "Metal2" if name == "E" else "Metal1", points[0])
                for name, points in labels.items()}
        frame = marker.bbox().enlarged(margin, margin)
        units.append(Unit(x, y, nets, extent=(frame.left, frame.right)))
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def instances_of(layout, top, marker):
    """Each instance that draws the marker layer: its transformation, cell and marker boxes in the top cell."""
    found = {}
    shapes = top.begin_shapes_rec(layout.layer(*kit.layer(marker)))
    while not shapes.at_end():
        key = (shapes.cell_index(), str(shapes.trans()))
        entry = found.setdefault(key, {"trans": shapes.trans(), "cell": layout.cell(shapes.cell_index()), "boxes": []})
        entry["boxes"].append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    return list(found.values())


def find_rppd_units(layout, top, netlist, regions):
    """Find every rppd by its PolyRes body and read the nets of its two Metal1 pins."""
    pin_layer = layout.layer(*kit.layer("Metal1.pin"))
    units = []
    for entry in instances_of(layout, top, "PolyRes"):
        body = db.Region(entry["boxes"]).merged().bbox()
        pins = sorted((polygon.bbox().transformed(entry["trans"]) for polygon in
                       db.Region(entry["cell"].shapes(pin_layer)).merged().each()),
                      key=lambda box: (box.bottom, box.left))
        if len(pins) != 2:
            raise MatchingError(f"rppd at {um(body.center().x)}, {um(body.center().y)} um has {len(pins)} Metal1 "
                                f"pins, not two")
        nets = {name: net_at(netlist, regions, "Metal1", pin.center()) for name, pin in zip(("A", "B"), pins)}
        frame = entry["cell"].bbox().transformed(entry["trans"])
        units.append(Unit(body.center().x, body.center().y, nets, "rppd", extent=(frame.left, frame.right)))
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def find_cmim_units(layout, top, netlist, regions):
    """Find every cap_cmim by its MIM shape and read the nets of its plates, TopMetal1 and Metal5.

    Each merged MIM polygon is one capacitor, so a flat layout is read as the cell with the kit's PCells.
    The PCell's Metal5 plate, its outline, encloses the MIM by the kit's rule Mim_c.
    """
    units = []
    margin = kit.rule_dbu("Mim_c")
    for polygon in polygons(region(layout, top, "MIM")):
        body = polygon.bbox()
        centre = body.center()
        nets = {"T": net_at(netlist, regions, "TopMetal1", centre), "B": net_at(netlist, regions, "Metal5", centre)}
        frame = body.enlarged(margin, margin)
        units.append(Unit(centre.x, centre.y, nets, "cmim", extent=(frame.left, frame.right)))
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def find_mos_units(layout, top, netlist, regions):
    """Find every MOS unit by its channel, gate poly over Activ, and read the nets of its gate and diffusions."""
    activ = region(layout, top, "Activ")
    poly = region(layout, top, "GatPoly")
    metal = region(layout, top, "Metal1")
    well = region(layout, top, "NWell")
    units = []
    for channel in polygons(activ & poly):
        box = channel.bbox()
        centre = box.center()
        diffusion = activ.interacting(db.Region(channel))
        pieces = sorted(polygons((metal & diffusion) - db.Region(box)), key=lambda polygon: polygon.bbox().left)
        if len(pieces) != 2:
            raise MatchingError(f"MOS unit at {um(centre.x)}, {um(centre.y)} um has {len(pieces)} Metal1 strips "
                                f"on its Activ, not one on each side of its gate")
        nets = {"G": net_at(netlist, regions, "GatPoly", centre)}
        for name, piece in zip(("D1", "D2"), pieces):
            nets[name] = net_at(netlist, regions, "Metal1", piece.bbox().center())
        kind = "pmos" if not (db.Region(channel) & well).is_empty() else "nmos"
        outline = diffusion.bbox()
        units.append(Unit(centre.x, centre.y, nets, kind, activ=diffusion, extent=(outline.left, outline.right)))
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def assign_roles(units, primitive, dummy_net):
    """Name each unit's device from its nets; a unit with every terminal on the dummy net is a dummy."""
    problems = []
    for unit in units:
        if dummy_net and all(net == dummy_net for net in unit.nets.values()):
            unit.role = "dummy"
            continue
        for name, device in primitive.devices.items():
            if device.kind != unit.kind:
                continue
            if unit.kind in ("npn", "cmim"):
                wired = all(unit.nets.get(terminal) == net for terminal, net in device.nets.items())
            elif unit.kind == "rppd":
                ends = sorted([unit.nets["A"], unit.nets["B"]])
                wired = any(ends == sorted(device.nodes[index:index + 2]) for index in range(len(device.nodes) - 1))
            else:
                wired = (unit.nets["G"] == device.nets["G"]
                         and sorted([unit.nets["D1"], unit.nets["D2"]]) == sorted([device.nets["D"], device.nets["S"]]))
            if wired:
                unit.role = name
        if not unit.role:
            shown = " ".join(f"{terminal}={net}" for terminal, net in unit.nets.items())
            problems.append(f"{unit.kind} unit at {um(unit.x)}, {um(unit.y)} um is wired to {shown}, which is no "
                            f"device of {primitive.cell}")
    return problems


def um(value):
    return f"{value * kit.DBU_UM:.3f}"


# Checks

def check_counts(units, primitive):
    """Each device must have in the layout the number of units that its record gives it."""
    found = Counter(unit.role for unit in units)
    problems = []
    for name, device in primitive.devices.items():
        if found[name] != device.units:
            problems.append(f"{name} has {found[name]} units in the layout and {device.units} in its record")
    return problems


def rows_of(units):
    rows = {}
    for unit in units:
        family = "mos" if unit.kind in ("nmos", "pmos") else unit.kind
        rows.setdefault((family, unit.y), []).append(unit)
    return [sorted(row, key=lambda unit: unit.x) for _, row in sorted(rows.items())]


def check_dummies(units):
    """Every row, a run of units at one height, must space its units alike, and end in dummies.

    The spacing is the gap between neighbouring units' bodies, so a row whose dummies are narrower
    than its units is held to it as well as a row of equal units.
    """
    problems = []
    for row in rows_of(units):
        y = row[0].y
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if unit.role != "dummy":
                problems.append(f"row at y={um(y)} um: no dummy at the {end} end ({unit.role} at x={um(unit.x)} um)")
        if len(row) < 3:
            continue

        # Learn the row's gap from its spacings, the most common one and the smaller of equally common ones
        gaps = [second.extent[0] - first.extent[1] for first, second in zip(row, row[1:])]
        counted = Counter(gaps)
        usual = min(counted, key=lambda gap: (-counted[gap], gap))
        for (first, second), gap in zip(zip(row, row[1:]), gaps):
            if gap != usual:
                problems.append(f"row at y={um(y)} um: {first.role} at x={um(first.x)} um and {second.role} at "
                                f"x={um(second.x)} um are {um(gap)} um apart, off the row's spacing of {um(usual)} um")
    return problems


def check_centroids(units, group):
    """The centroids of all devices must coincide exactly, on the grid, with the centre unit there too."""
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
    if group.centre:
        centres = [unit for unit in units if unit.role == group.centre]
        if len(centres) != 1:
            problems.append(f"{group.name}: {len(centres)} units of its centre {group.centre}, not one")
        elif centres[0].x * count0 != x0 or centres[0].y * count0 != y0:
            problems.append(f"{group.name}: {group.centre} at {um(centres[0].x)}, {um(centres[0].y)} um is not at the "
                            f"common centroid {um(x0 / count0)}, {um(y0 / count0)} um")
    return problems


def check_mirror(units, group):
    """Each pair must sit at mirror positions about the centre of its row, the midpoint of the row's ends."""
    problems = []
    for first, second in group.pairs:
        found = {name: [unit for unit in units if unit.role == name] for name in (first, second)}
        if any(len(found[name]) != 1 for name in found):
            problems.append(f"{group.name}: {first} and {second} need one unit each, not "
                            f"{len(found[first])} and {len(found[second])}")
            continue
        a, b = found[first][0], found[second][0]
        row = [unit for unit in units if unit.y == a.y and unit.kind == a.kind]
        ends = min(unit.x for unit in row) + max(unit.x for unit in row)
        if a.y != b.y:
            problems.append(f"{group.name}: {first} at y={um(a.y)} um and {second} at y={um(b.y)} um are not in one row")
        elif a.x + b.x != ends:
            problems.append(f"{group.name}: {first} at x={um(a.x)} um and {second} at x={um(b.x)} um are not mirror "
                            f"images about the row's centre at x={um(ends / 2)} um")
    return problems


def contact_gap_limit():
    """Return the longest gap allowed between neighbouring ring contacts, in database units.

    The figure is the kit's latch-up value LU_d (a substrate tie's Activ may reach at most 6 um beyond a
    contact, rule LU.d1). The gap itself is held to that value, not to twice it, to leave room for the
    ring's width across the stretch.
    """
    return kit.rule_dbu("LU_d")


def enclosing_frame(region_, inside_points):
    """Return the first polygon of a merged region that has a hole holding every given point."""
    for polygon in region_.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (inside_points - inside).is_empty():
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
    """The group must sit in a closed pSD Activ ring under a closed Metal1 ring, contacted on all four sides."""
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    implant = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("pSD"))))
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Cont"))))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal1"))))
    points = db.Region()
    for unit in units:
        points.insert(db.Box(unit.x - 1, unit.y - 1, unit.x + 1, unit.y + 1))
    what = "pair" if group.name == "pair" else "group"

    # Diffusion ring
    polygon, hole = enclosing_frame((activ & implant).merged(), points)
    if polygon is None:
        return [f"{group.name}: no guard ring, no closed pSD Activ shape has a hole that holds the {what}"]
    if not is_rectangular_frame(polygon, hole):
        return [f"{group.name}: the guard ring is not a rectangular frame, so its sides cannot be checked"]
    ring = db.Region(polygon)

    # Metal ring over the diffusion
    metal_polygon, _ = enclosing_frame((metal & ring).merged(), points)
    if metal_polygon is None:
        return [f"{group.name}: the guard ring's Metal1 is not one closed shape around the {what}"]
    tied = contacts.inside(ring & db.Region(metal_polygon))
    if tied.is_empty():
        return [f"{group.name}: the ring around the {what} has no contact under Metal1"]
    net = net_at(netlist, regions, "Metal1", next(tied.each()).bbox().center())
    if net != group.ring_net:
        return [f"{group.name}: the ring around the {what} is on {net}, not {group.ring_net}"]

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


# Latch-up ties of MOS units

TIES = {
    # kind: (latch-up rule, what a tie is)
    "nmos": ("LU_b", "substrate tie (pSD Activ outside NWell)"),
    "pmos": ("LU_a", "NWell tie (Activ without pSD inside NWell)"),
}


def tie_region(layout, top, kind):
    """Activ of the ties that hold a MOS kind's bulk: contacted, and not part of any transistor."""
    activ = region(layout, top, "Activ")
    implant = region(layout, top, "pSD")
    well = region(layout, top, "NWell")
    contacts = region(layout, top, "Cont")
    poly = region(layout, top, "GatPoly")
    taps = activ.interacting(contacts) - activ.interacting(poly)
    if kind == "nmos":
        return ((taps & implant) - well).merged()
    return ((taps - implant) & well).merged()


def tie_distance(kind):
    return kit.rule_dbu(TIES[kind][0])


def check_ties(layout, top, units, notes=None):
    """Every MOS unit's Activ must lie within the kit's latch-up distance of a tie of its kind."""
    problems = []
    for kind in sorted({unit.kind for unit in units if unit.kind in TIES}):
        rule, what = TIES[kind]
        ties = tie_region(layout, top, kind)
        if ties.is_empty():
            problems.append(f"no {what} near the {kind} units")
            continue
        limit = tie_distance(kind)
        reach = ties.sized(limit)
        far = [unit for unit in units if unit.kind == kind and not (unit.activ - reach).is_empty()]
        for unit in far:
            problems.append(f"{kind} unit {unit.role or '?'} at {um(unit.x)}, {um(unit.y)} um has Activ more than "
                            f"{um(limit)} um ({rule}) from every {what}")
        if notes is not None:
            notes.append(f"{kind} ties: every unit within {um(limit)} um ({rule}) of a tie, "
                         f"{sum(unit.kind == kind for unit in units) - len(far)} units of "
                         f"{sum(unit.kind == kind for unit in units)}")
    return problems


# Whole cell

def check_units(layout, top, netlist, regions, units, primitive, notes=None):
    """Run every check of a primitive's record on its units, found in a layout whose nets are extracted."""
    if not units:
        raise MatchingError(f"{primitive.cell} holds no npn13G2, MOS, rppd or cap_cmim unit")
    if not primitive.devices:
        raise MatchingError(f"the record of {primitive.cell} has no table of devices, so no unit can be named")
    problems = assign_roles(units, primitive, primitive.groups[0].dummy_net)
    problems += check_counts(units, primitive)
    problems += check_dummies(units)
    for group in primitive.groups:
        if group.kind in records.COMMON_CENTROID:
            problems += check_centroids(units, group)
        elif group.kind == records.MIRROR:
            problems += check_mirror(units, group)
        kind = group.kind.split("_")[0]
        if kind in ("npn", "rppd"):
            problems += check_ring(layout, top, netlist, regions, [unit for unit in units if unit.kind == kind],
                                   group, notes)
    if any(unit.kind in TIES for unit in units):
        problems += check_ties(layout, top, units, notes)
    return problems


def find_units(layout, top, netlist, regions):
    return (find_npn_units(layout, top, netlist, regions) + find_mos_units(layout, top, netlist, regions)
            + find_rppd_units(layout, top, netlist, regions) + find_cmim_units(layout, top, netlist, regions))


def check(gds_path, record_path, notes=None):
    """Run every matching check on one layout; return the list of problems.

    A tile's record names the primitives placed in it, and each of them is checked where it lies.
    """
    if not os.path.isfile(gds_path):
        raise MatchingError(f"no layout at {gds_path}")
    primitive = records.read(record_path)
    if "primitives" in primitive.parameters:
        return check_tile(gds_path, primitive, notes)
    if not primitive.groups:
        raise MatchingError(f"record {record_path} names no matched group, so there is nothing to check")
    layout, top = load(gds_path, primitive.cell)
    netlist, regions = connectivity(layout, top)
    return check_units(layout, top, netlist, regions, find_units(layout, top, netlist, regions), primitive, notes)


def check_tile(gds_path, tile, notes=None):
    """Check each matched primitive of a tile on the tile's own layout and wiring.

    The placed cells are flattened one level into the top cell, so that their devices stand as they
    do in each cell's own layout, and the nets are those of the whole tile. A unit belongs to a
    primitive when it lies in that cell's frame and is of a kind the cell draws, because C_T lies
    over the tail mirror.
    """
    placed = tile.parameters.get("primitives")
    frames = tile.parameters.get("frames")
    if not isinstance(placed, dict) or not placed:
        raise MatchingError(f"the record of {tile.cell} names no placed primitive, so there is nothing to check")
    if not isinstance(frames, dict):
        raise MatchingError(f"the record of {tile.cell} gives no frames of its placed cells")
    layout, top = load(gds_path, tile.cell)
    top.flatten(1, True)
    netlist, regions = connectivity(layout, top)
    units = find_units(layout, top, netlist, regions)
    problems = []
    for name in sorted(placed):
        try:
            primitive = records.Primitive(
                cell=placed[name]["cell"],
                pins=[records.Pin(**pin) for pin in placed[name]["pins"]],
                groups=[records.Group(**group) for group in placed[name]["groups"]],
                parameters=placed[name].get("parameters", {}),
                devices={device: records.Device(**fields) for device, fields in placed[name]["devices"].items()})
            frame = db.Box(*frames[name])
        except (KeyError, TypeError, AttributeError) as error:
            raise MatchingError(f"the record of {tile.cell} lacks a field of {name}: {error}") from error
        records.validate(primitive, f"{gds_path} ({name})")
        kinds = {device.kind for device in primitive.devices.values()}
        mine = [unit for unit in units if unit.kind in kinds and frame.contains(db.Point(unit.x, unit.y))]
        if notes is not None:
            notes.append(f"{name}: {len(mine)} units in its frame")
        problems += [f"{name}: {problem}" for problem in check_units(layout, top, netlist, regions, mine, primitive,
                                                                      notes)]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Matching checks on generated layouts and their records.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--record", help="the primitive's record (default: beside the GDS, .json); one GDS only")
    arguments = parser.parse_args(argv)
    if arguments.record and len(arguments.gds) > 1:
        print("matching: ERROR --record takes one GDS", flush=True)
        return 2
    worst = 0
    for gds in arguments.gds:
        record_path = arguments.record or os.path.splitext(gds)[0] + ".json"
        print(f"matching: checking {gds}", flush=True)
        notes = []
        try:
            problems = check(gds, record_path, notes)
        except (MatchingError, records.RecordError, kit.KitError) as error:
            print(f"matching: ERROR {error}", flush=True)
            worst = 2
            continue
        for note in notes:
            print(f"matching: {note}", flush=True)
        for problem in problems:
            print(f"matching: FAIL {problem}", flush=True)
        if problems:
            worst = max(worst, 1)
        else:
            print(f"matching: PASS {os.path.basename(gds)}: centroids, mirror images, dummies, rings and ties",
                  flush=True)
    return worst


if __name__ == "__main__":
    sys.exit(main())
