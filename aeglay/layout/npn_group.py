"""Rows of npn13G2 units in a guard ring."""

import klayout.db as db

from aeglay import cells, kit
from aeglay.layout import guard_ring, pcell
from aeglay.record import Device, Group, Pin, Primitive


def wire_width():
    return kit.snap_up(0.8)


def bus_width():
    return kit.snap_up(0.4)


def bus_space():
    # Buses wider than the wide-line threshold keep the wide-line space (Mn.e)
    return max(kit.rule_dbu("Mn_b"), kit.rule_dbu("Mn_e"))


def via_margin():
    return kit.snap_up(0.05)


def build(layout, size):
    """Draw one row of npn13G2 units with their buses and ring in a new top cell, and return its record.

    Nets of a common-centroid group's devices run on buses the length of the row, so that both devices
    see the same wiring. Other nets run only over the units that use them. Units right of the row's
    centre in a mirror group are drawn as mirror images of those on the left, straps included.
    """
    size.validate()
    top = layout.create_cell(size.cell)
    unit = pcell.pcell(layout, "npn13G2", Nx=size.nx, le=cells.NPN_EMITTER_LENGTH, we=cells.NPN_EMITTER_WIDTH)
    pins = pcell.terminals(unit, ["C", "B", "E"])
    collector, base, emitter = pins["C"][1], pins["B"][1], pins["E"][1]
    frame = unit.bbox()
    middle = frame.center().x
    width, track, space, margin = wire_width(), bus_width(), bus_space(), via_margin()
    step = kit.grid_dbu()

    # Row of units, pSD frames abutted, the right half mirrored in a mirror group
    pattern = list(size.pattern)
    pitch = frame.width()
    origins = [index * pitch for index in range(len(pattern))]
    mirrored = [size.kind == cells.NPN_MIRROR and 2 * index >= len(pattern) for index in range(len(pattern))]

    def placement(index):
        if mirrored[index]:
            return db.Trans(db.Trans.M90, origins[index] + 2 * middle, 0)
        return db.Trans(origins[index], 0)

    for index in range(len(pattern)):
        top.insert(db.CellInstArray(unit.cell_index(), placement(index)))
    left = origins[0] + frame.left
    right = origins[-1] + frame.right

    # Columns of a unit's straps, the same for every device
    collector_column = (collector.left, collector.left + width)
    emitter_column = (emitter.right - width, emitter.right)
    base_column = (base.center().x - width // 2, base.center().x + width // 2)

    def span(index, column):
        placed = db.Box(column[0], 0, column[1], 1).transformed(placement(index))
        return placed.left, placed.right

    # A diode, base on its collector, is tied by a Metal1 bar beside its emitter and needs no base bus
    diodes = {name for name, nets in size.devices.items() if nets["C"] == nets["B"]}
    emitter_metals = emitter_contacts(unit)
    bar = db.Box(collector.left, base.top, collector.left + kit.snap_up(kit.rule("M1_a") * 2), collector.bottom)
    if bar.right + kit.rule_dbu("M1_b") > emitter_metals[0].left:
        raise kit.KitError(f"{size.cell}: no room for a diode's Metal1 bar beside the emitter")

    # Bus intervals, collectors then emitters above the row and bases below it
    matched = set()
    for group_devices in size.matched_devices():
        matched |= {net for device in group_devices for net in size.devices[device].values()}
    sides = {"above": {}, "below": {}}
    for terminal, side, column in (("C", "above", collector_column), ("E", "above", emitter_column),
                                   ("B", "below", base_column)):
        for index, device in enumerate(pattern):
            if device == cells.DUMMY or (terminal == "B" and device in diodes):
                continue
            net = size.devices[device][terminal]
            start, stop = span(index, column)
            # The ring's own net runs the whole row, out to the ring's sides
            if net in matched or net == size.ring_net:
                start, stop = left, right
            else:
                start, stop = start - space, stop + space
            low, high = sides[side].get(net, (start, stop))
            sides[side][net] = (min(low, start), max(high, stop))
    above, above_count = pcell.tracks(sides["above"], space)
    below, below_count = pcell.tracks(sides["below"], space)
    above_y = [frame.top + space + index * (track + space) for index in range(above_count)]
    below_y = [frame.bottom - space - track - index * (track + space) for index in range(below_count)]

    def bus(side, net):
        start, stop = sides[side][net]
        bottom = above_y[above[net]] if side == "above" else below_y[below[net]]
        return db.Box(start, bottom, stop, bottom + track)

    # Straps reach the farthest track of their terminal, so that every unit is wired alike
    tops = {terminal: max((above_y[above[size.devices[device][terminal]]] for device in pattern
                           if device != cells.DUMMY), default=frame.top) + track for terminal in ("C", "E")}
    bottom_track = min((below_y[below[size.devices[device]["B"]]] for device in pattern
                        if device != cells.DUMMY and device not in diodes), default=frame.bottom)
    collector_strap = db.Box(collector_column[0], collector.bottom, collector_column[1], tops["C"])
    emitter_strap = db.Box(emitter_column[0], emitter.bottom, emitter_column[1], tops["E"])
    base_strap = db.Box(base_column[0], bottom_track, base_column[1], base.top)

    # Buses, in track order
    buses = {}
    for side in ("above", "below"):
        for net in sides[side]:
            box = bus(side, net)
            buses.setdefault(net, []).append(box)

    for index, device in enumerate(pattern):
        if device == cells.DUMMY:
            continue
        nets = size.devices[device]
        shift = placement(index)
        strap = collector_strap.transformed(shift)
        pcell.rectangle(top, "Metal1", strap)
        pcell.via_array(top, "Via1", strap & bus("above", nets["C"]))
        if device in diodes:
            pcell.rectangle(top, "Metal1", bar.transformed(shift))
        else:
            strap = base_strap.transformed(shift)
            pcell.rectangle(top, "Metal1", strap)
            pcell.via_array(top, "Via1", strap & bus("below", nets["B"]))
        strap = emitter_strap.transformed(shift)
        pcell.rectangle(top, "Metal3", strap)
        pcell.via_array(top, "Via2", strap & emitter.transformed(shift))
        pcell.via_array(top, "Via2", strap & bus("above", nets["E"]))

    # Buses, a pin on each net's first, and the guard ring around the row and its buses
    for net, boxes in buses.items():
        for index, box in enumerate(boxes):
            if index == 0 and net != size.ring_net:
                pcell.pin(top, "Metal2", net, box)
            else:
                pcell.rectangle(top, "Metal2", box)
    ring = guard_ring.surround(top, size.ring_net)

    # Buses of the ring's own net run into its sides and meet its Metal1 there
    for box in buses.get(size.ring_net, []):
        pcell.rectangle(top, "Metal2", db.Box(ring.outer.left, box.bottom, ring.outer.right, box.top))
        for end in (db.Box(ring.outer.left, box.bottom, ring.inner.left, box.top),
                    db.Box(ring.inner.right, box.bottom, ring.outer.right, box.top)):
            pcell.via_array(top, "Via1", end, margin=margin)

    # Join the buses of a net that runs both above and below the row, on Metal3 clear of the emitter straps
    taken = [span(index, emitter_column) for index, device in enumerate(pattern) if device != cells.DUMMY]
    joins = []
    for net, boxes in buses.items():
        if len(boxes) < 2 or net == size.ring_net:
            continue
        low = max(box.left for box in boxes) + margin
        high = min(box.right for box in boxes) - margin - width
        centre = (low + high) // 2 // step * step
        candidates = sorted(range(low, high + 1, step), key=lambda x: (abs(x - centre), x))
        x = next((x for x in candidates
                  if all(x + width + space <= start or x >= stop + space for start, stop in taken)), None)
        if x is None:
            raise kit.KitError(f"{size.cell}: no free column joins the buses of {net}")
        taken.append((x, x + width))
        join = db.Box(x, min(box.bottom for box in boxes), x + width, max(box.top for box in boxes))
        pcell.rectangle(top, "Metal3", join)
        for box in boxes:
            pcell.via_array(top, "Via2", join & box, margin=margin)
        joins.append(net)

    # Dummies shorted to the ring
    for index, device in enumerate(pattern):
        if device != cells.DUMMY:
            continue
        shift = placement(index)
        pcell.rectangle(top, "Metal1", db.Box(collector.left, collector.bottom,
                                              collector.left + width, ring.inner.top).transformed(shift))
        pcell.rectangle(top, "Metal1", db.Box(base_strap.left, ring.inner.bottom,
                                              base_strap.right, base.top).transformed(shift))
        for emitter_metal in emitter_metals:
            pcell.rectangle(top, "Metal1", db.Box(emitter_metal.left, base.top, emitter_metal.right,
                                                  emitter_metal.bottom).transformed(shift))

    # Pins, one on each net's first bus, the ring's net on the ring
    record = Primitive(cell=top.name, parameters={"nx": size.nx, "pattern": pattern})
    for net, boxes in buses.items():
        if net != size.ring_net:
            record.pins.append(Pin(net, "Metal2", box_um(boxes[0])))
    record.pins.append(Pin(size.ring_net, "Metal1", box_um(ring.pin)))
    record.devices = {name: Device("npn", pattern.count(name), dict(nets)) for name, nets in size.devices.items()}
    for group in size.groups:
        record.groups.append(Group(name=group["name"], kind=group["kind"],
                                   devices={name: dict(size.devices[name]) for name in group["devices"]},
                                   dummy_net=size.ring_net, ring_net=size.ring_net,
                                   pairs=[list(pair) for pair in group.get("pairs", ())]))
    return top, record


def box_um(box):
    return [round(value * kit.DBU_UM, 3) for value in (box.left, box.bottom, box.right, box.top)]


def emitter_contacts(unit):
    """Return the Metal1 shapes of a unit that lie over its emitter windows, one for each emitter."""
    layout = unit.layout()
    window = db.Region(unit.begin_shapes_rec(pcell.layer_index(layout, "EmWind"))).merged()
    metal = db.Region(unit.begin_shapes_rec(pcell.layer_index(layout, "Metal1"))).merged()
    # Count the polygons themselves, since count() can report the shapes before merging
    windows = [polygon.bbox() for polygon in window.each()]
    over = [polygon.bbox() for polygon in metal.interacting(window).each()]
    if len(over) != len(windows):
        raise kit.KitError(f"{unit.name}: expected a Metal1 shape over each of {len(windows)} emitters, "
                           f"found {len(over)}")
    return sorted(over, key=lambda box: box.left)
