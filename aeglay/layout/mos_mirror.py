"""Interdigitated hv MOS mirror."""

from dataclasses import dataclass
from itertools import combinations

import klayout.db as db

from aeglay import kit
from aeglay.cells import DUMMY, MirrorError
from aeglay.layout import guard_ring, pcell
from aeglay.record import Device, Group, Pin, Primitive

PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}


# Placement order

def matched_order(size):
    """Rows of the matched block, with the device of each slot; every centroid on the block's centre.

    The block has as many rows as the mirror and the fewest columns that hold the matched units (an
    odd number with a centre unit). Slots left over are fillers, which take single units. Every split
    of the slots between the matched devices is tried, and the one with the fewest neighbours of the
    same device (across and up) is taken, the first of equals in a fixed order.
    """
    names = list(size.matched)
    units = {device.name: device.units for device in size.devices}
    count = units[names[0]]
    total = count * len(names) + (1 if size.centre else 0)
    columns = -(-total // size.rows)
    if size.centre and columns % 2 == 0:
        columns += 1

    # Twice the offset from the block's centre keeps every coordinate whole
    def slot(column, row):
        return (2 * column - (columns - 1), 2 * row - (size.rows - 1))

    slots = [slot(column, row) for row in range(size.rows) for column in range(columns)]
    centre = (0, 0) if size.centre else None
    free = [each for each in slots if each != centre]

    best = None
    for split in splits(free, names, count):
        grid = dict(split)
        if centre:
            grid[centre] = size.centre
        score = sum((grid.get((x + 2, y)) == name) + (grid.get((x, y + 2)) == name) for (x, y), name in grid.items())
        key = (score, [grid.get(each, "") for each in slots])
        if best is None or key < best[0]:
            best = (key, grid)
    if best is None:
        raise MirrorError(f"{size.cell}: no order puts the centroids of {', '.join(names)} on one centre")
    return [[best[1].get(slot(column, row), FILLER) for column in range(columns)] for row in range(size.rows)]


FILLER = None


def splits(free, names, count):
    """Every assignment of count slots to each name whose slot offsets sum to zero; the rest stay free."""
    if not names:
        yield []
        return
    for chosen in combinations(range(len(free)), count):
        picked = [free[index] for index in chosen]
        if sum(x for x, _ in picked) or sum(y for _, y in picked):
            continue
        rest = [each for index, each in enumerate(free) if index not in chosen]
        for tail in splits(rest, names[1:], count):
            yield [(each, names[0]) for each in picked] + tail


def order(size):
    """Rows of device names, a dummy at both ends.

    Single units first take the block's filler slots, left to right from the top row, and then stand
    on both sides of the block, as evenly over the rows as they go. A row left shorter than the others
    ends in a second dummy.
    """
    size.validate()
    block = matched_order(size) if size.matched else [[] for _ in range(size.rows)]
    placed = set(size.matched) | ({size.centre} if size.centre else set())
    singles = [device.name for device in size.devices if device.name not in placed for _ in range(device.units)]
    block = [[name if name is not FILLER else (singles.pop(0) if singles else DUMMY) for name in row]
             for row in block]
    share = -(-len(singles) // size.rows)
    rows = []
    for index, row in enumerate(block):
        mine = singles[index * share:(index + 1) * share]
        mine += [DUMMY] * (share - len(mine))
        half = (len(mine) + 1) // 2
        rows.append([DUMMY] + mine[:half] + list(row) + mine[half:] + [DUMMY])
    return rows


# Drawing

def bus_width():
    return kit.snap_up(0.4)


def bus_space():
    # Buses wider than the wide-line threshold keep the wide-line space (Mn.e)
    return max(kit.rule_dbu("Mn_b"), kit.rule_dbu("Mn_e"))


def strap_width():
    # Wide enough for a Via1 with its Metal1 end enclosure on both sides
    return kit.snap_up(kit.rule("V1_a") + 2 * kit.rule("V1_c1"))


def via_margin():
    return kit.snap_up(kit.rule("V1_c1"))


def build(layout, size):
    """Draw the mirror in a new top cell and return its record."""
    rows = order(size)
    top = layout.create_cell(size.cell)
    unit = pcell.pcell(layout, PCELLS[size.kind], w=f"{size.width}u", l=f"{size.length}u", ng="1")
    activ = unit_box(unit, "Activ")
    poly = unit_box(unit, "GatPoly")
    strips = sorted(unit_metal(unit), key=lambda box: box.left)
    if len(strips) != 2:
        raise MirrorError(f"{unit.name}: expected two Metal1 strips, found {len(strips)}")
    frame = unit.bbox()
    pitch = frame.width()
    step = kit.grid_dbu()
    drains = {device.name: device.drain for device in size.devices}
    matched = set(size.matched)
    width, space = bus_width(), bus_space()
    strap, margin = strap_width(), via_margin()

    # Channel tracks: each drain bus spans the drain straps on it, those of the matched drains the whole block
    source_strip, drain_strip = strips

    def strap_span(column, strip):
        start = (strip.center().x + column * pitch - strap // 2) // step * step
        return start, start + strap

    reach = kit.snap_up(0.6)
    spans, assignments = [], []
    for row in rows:
        intervals = {}
        for column, name in enumerate(row):
            if name == DUMMY:
                continue
            start, stop = strap_span(column, drain_strip)
            low, high = intervals.get(drains[name], (start - reach, stop + reach))
            intervals[drains[name]] = (min(low, start - reach), max(high, stop + reach))
        block = [intervals[drains[name]] for name in matched if drains[name] in intervals]
        if block:
            low, high = min(span[0] for span in block), max(span[1] for span in block)
            for name in matched:
                intervals[drains[name]] = (low, high)
        spans.append(intervals)
        assignments.append(pcell.tracks(dict(sorted(intervals.items(), key=lambda item: (item[1][0], item[0]))), space))
    count = max(used for _, used in assignments)
    pitch_y = width + space
    channel = (count + 1) * pitch_y

    # With more than one row, a tie strip under each row's rail keeps the middle rows within the latch-up
    # distance of a tie; the last row has the ring below it
    tie_height = guard_ring.ring_width()
    tie_band = tie_height + space if len(rows) > 1 else 0

    # Vertical plan of a row: gate bus over a contact row above the units, channel below, source rail last
    gap = kit.snap_up(0.6)
    pad_height = kit.snap_up(0.6)
    pad_half = min(kit.snap_up(1.0), poly.width() // 2 // step * step)
    pad_bottom = activ.top + kit.snap_up(0.4)
    gate_bottom = pad_bottom - (width - pad_height) // 2 // step * step
    row_top = max(gate_bottom + width, pad_bottom + pad_height)
    row_bottom = frame.bottom - gap - channel - tie_band
    row_height = row_top - row_bottom + space
    origins = [-index * row_height for index in range(len(rows))]

    def track_box(row_index, index, start, stop):
        bottom = origins[row_index] + frame.bottom - gap - (index + 1) * pitch_y + space
        return db.Box(start, bottom, stop, bottom + width)

    # Units and the ring around them
    for row_index, row in enumerate(rows):
        for column in range(len(row)):
            pcell.place(top, unit, column * pitch, origins[row_index])
    left, right = frame.left, (len(rows[0]) - 1) * pitch + frame.right
    content = db.Box(left, origins[-1] + row_bottom, right, row_top)
    ring = guard_ring.surround(top, size.source, content, tie="p" if size.kind == "nmos" else "n")
    if size.kind == "pmos":
        well = ring.outer.enlarged(kit.snap_up(kit.rule("NW_c1")), kit.snap_up(kit.rule("NW_c1")))
        pcell.rectangle(top, "NWell", well)

    # Buses
    gates, drain_buses, rails, ties = {}, {}, {}, {}
    for row_index, intervals in enumerate(spans):
        y = origins[row_index]
        gates[row_index] = db.Box(left, y + gate_bottom, right, y + gate_bottom + width)
        pcell.rectangle(top, "Metal2", gates[row_index])
        for net, (start, stop) in intervals.items():
            box = track_box(row_index, assignments[row_index][0][net], start, stop)
            pcell.rectangle(top, "Metal2", box)
            drain_buses.setdefault(net, {})[row_index] = box

        # The source rail runs into the ring's sides and meets its Metal1 there
        rail = track_box(row_index, count, ring.outer.left, ring.outer.right)
        pcell.rectangle(top, "Metal2", rail)
        for end in (db.Box(ring.outer.left, rail.bottom, ring.inner.left, rail.top),
                    db.Box(ring.inner.right, rail.bottom, ring.outer.right, rail.top)):
            pcell.via_array(top, "Via1", end, margin=margin)
        rails[row_index] = rail
        if len(rows) > 1 and row_index < len(rows) - 1:
            tie = db.Box(left, rail.bottom - space - tie_height, right, rail.bottom - space)
            pcell.rectangle(top, "Activ", tie)
            if size.kind == "nmos":
                implant = kit.snap_up(0.1)
                pcell.rectangle(top, "pSD", tie.enlarged(implant, implant))
            pcell.rectangle(top, "Metal1", tie)
            guard_ring.contact_row(top, tie.left + kit.snap_up(0.1), tie.right - kit.snap_up(0.1),
                                   tie.center().y // step * step, True)
            ties[row_index] = tie

    # Straps of every unit, drawn alike
    for row_index, row in enumerate(rows):
        y = origins[row_index]
        for column, name in enumerate(row):
            shift = db.Trans(column * pitch, y)
            dummy = name == DUMMY

            # Gate: poly up to a contact row and a Metal1 pad, then the gate bus or, for a dummy, the source
            centre = poly.center().x
            pcell.rectangle(top, "GatPoly", db.Box(poly.left, poly.top, poly.right,
                                                     pad_bottom + pad_height).transformed(shift))
            pad = db.Box(centre - pad_half, pad_bottom, centre + pad_half, pad_bottom + pad_height).transformed(shift)
            pcell.via_array(top, "Cont", pad, margin=kit.snap_up(kit.rule("Cnt_c")))
            if not dummy:
                pcell.rectangle(top, "Metal1", pad)
                pcell.via_array(top, "Via1", pad & gates[row_index], margin=margin)
            elif row_index == 0:
                pcell.rectangle(top, "Metal1", db.Box(pad.left, pad.bottom, pad.right, ring.inner.top + ring.width // 2))
            else:
                above = rails[row_index - 1]
                pcell.rectangle(top, "Metal1", db.Box(pad.left, pad.bottom, pad.right, above.top))
                pcell.via_array(top, "Via1", db.Box(pad.left, above.bottom, pad.right, above.top), margin=margin)

            # Source and drain: Metal1 straps down the channel to their tracks
            for strip, net in ((source_strip, size.source), (drain_strip, size.source if dummy else drains[name])):
                start, stop = strap_span(column, strip)
                bus = rails[row_index] if net == size.source else drain_buses[net][row_index]
                bottom = ties[row_index].bottom if net == size.source and row_index in ties else bus.bottom
                box = db.Box(start, bottom, stop, y + strip.bottom)
                pcell.rectangle(top, "Metal1", box)
                pcell.via_array(top, "Via1", box & bus, margin=margin)

    # Join the buses of each net across the rows, and a diode's drain to the gate, on Metal3 straps
    taken = []
    for net in [size.gate] + sorted(drain_buses):
        joined = list(drain_buses.get(net, {}).values()) + (list(gates.values()) if net == size.gate else [])
        if len(joined) < 2:
            continue
        low = max(box.left for box in joined) + margin
        high = min(box.right for box in joined) - margin - width
        x = low
        while any(x < stop + space and x + width + space > start for start, stop in taken):
            x += step
        if x > high:
            raise MirrorError(f"{size.cell}: no free column joins the buses of {net}")
        taken.append((x, x + width))
        join = db.Box(x, min(box.bottom for box in joined), x + width, max(box.top for box in joined))
        pcell.rectangle(top, "Metal3", join)
        for box in joined:
            pcell.via_array(top, "Via2", join & box, margin=margin)

    # Pins on the first row's buses, the source on the ring
    record = Primitive(cell=top.name, parameters={"kind": size.kind, "w": size.width, "l": size.length,
                                                   "rows": len(rows), "order": rows})
    first = {size.gate: gates[0]}
    first.update({net: boxes[min(boxes)] for net, boxes in drain_buses.items() if net != size.gate})
    for net, box in first.items():
        pcell.pin(top, "Metal2", net, box)
        record.pins.append(Pin(net, "Metal2", box_um(box)))
    record.pins.append(Pin(size.source, "Metal1", box_um(ring.pin)))
    terminals = {device.name: {"D": device.drain, "G": size.gate, "S": size.source} for device in size.devices}
    record.devices = {device.name: Device(size.kind, device.units, terminals[device.name]) for device in size.devices}
    if size.matched:
        record.groups.append(Group(name="mirror", kind="mos_common_centroid",
                                   devices={name: terminals[name] for name in size.matched},
                                   dummy_net=size.source, ring_net=size.source, centre=size.centre))
    return top, record


def unit_box(unit, name):
    shapes = [polygon.bbox() for polygon in
              db.Region(unit.begin_shapes_rec(pcell.layer_index(unit.layout(), name))).merged().each()]
    if len(shapes) != 1:
        raise MirrorError(f"{unit.name}: expected one {name} shape, found {len(shapes)}")
    return shapes[0]


def unit_metal(unit):
    region = db.Region(unit.begin_shapes_rec(pcell.layer_index(unit.layout(), "Metal1"))).merged()
    return [polygon.bbox() for polygon in region.each()]


def box_um(box):
    return [round(value * kit.DBU_UM, 3) for value in (box.left, box.bottom, box.right, box.top)]
