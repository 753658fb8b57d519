"""Rows of npn13G2 units in a guard ring."""

from dataclasses import dataclass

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


@dataclass
class Row:
    """A row of units in its top cell: the unit's terminals and the placement of each unit."""
    top: db.Cell
    size: cells.NpnGroupSize
    collector: db.Box
    base: db.Box
    emitter: db.Box
    frame: db.Box
    pattern: list
    placements: list
    left: int
    right: int
    diodes: set
    emitter_metals: list

    def span(self, index, column):
        """Return the left and right of a unit's column where the unit at index is placed."""
        placed = db.Box(column[0], 0, column[1], 1).transformed(self.placements[index])
        return placed.left, placed.right


def build(layout, size):
    """Draw one row of npn13G2 units with their buses and ring in a new top cell, and return its record.

    Nets of a common-centroid group's devices run on buses the length of the row, so that both devices
    see the same wiring. Other nets run only over the units that use them. Units right of the row's
    centre in a mirror group are drawn as mirror images of those on the left, straps included.
    """
    size.validate()
    row = place_row(layout, size)
    columns = strap_columns(row)
    bar = diode_bar(row)
    tracks = bus_tracks(row, columns)
    straps = strap_boxes(row, columns, tracks)
    draw_straps(row, straps, bar, tracks)
    buses = draw_buses(row, tracks)
    ring = draw_ring(row, buses)
    join_buses(row, columns, buses)
    draw_dummies(row, straps, ring)
    return row.top, primitive_record(row, buses, ring)


def place_row(layout, size):
    """Place the units in a new top cell, pSD frames abutted, the right half mirrored in a mirror group."""
    top = layout.create_cell(size.cell)
    unit = pcell.pcell(layout, "npn13G2", Nx=size.nx, le=cells.NPN_EMITTER_LENGTH, we=cells.NPN_EMITTER_WIDTH)
    pins = pcell.terminals(unit, ["C", "B", "E"])
    frame = unit.bbox()
    middle = frame.center().x
    pattern = list(size.pattern)
    pitch = frame.width()
    placements = []
    for index in range(len(pattern)):
        if size.kind == cells.NPN_MIRROR and 2 * index >= len(pattern):
            placements.append(db.Trans(db.Trans.M90, index * pitch + 2 * middle, 0))
        else:
            placements.append(db.Trans(index * pitch, 0))
    for placement in placements:
        top.insert(db.CellInstArray(unit.cell_index(), placement))
    # A diode has its base on its collector
    diodes = {name for name, nets in size.devices.items() if nets["C"] == nets["B"]}
    return Row(top=top, size=size, collector=pins["C"][1], base=pins["B"][1], emitter=pins["E"][1],
               frame=frame, pattern=pattern, placements=placements, left=frame.left,
               right=(len(pattern) - 1) * pitch + frame.right, diodes=diodes, emitter_metals=emitter_contacts(unit))


def strap_columns(row):
    """Return the column of each terminal's strap in a unit, the same for every device."""
    width = wire_width()
    return {"C": (row.collector.left, row.collector.left + width),
            "E": (row.emitter.right - width, row.emitter.right),
            "B": (row.base.center().x - width // 2, row.base.center().x + width // 2)}


def diode_bar(row):
    """Return the Metal1 bar beside the emitter that ties a diode's base to its collector."""
    bar = db.Box(row.collector.left, row.base.top, row.collector.left + kit.snap_up(kit.rule("M1_a") * 2),
                 row.collector.bottom)
    if bar.right + kit.rule_dbu("M1_b") > row.emitter_metals[0].left:
        raise kit.KitError(f"{row.size.cell}: no room for a diode's Metal1 bar beside the emitter")
    return bar


def bus_tracks(row, columns):
    """Return the bus of each net on each side, collectors and emitters above the row, bases below it."""
    size, track, space = row.size, bus_width(), bus_space()
    matched = set()
    for group_devices in size.matched_devices():
        matched |= {net for device in group_devices for net in size.devices[device].values()}
    # Intervals along the row, the nets in the order met, which is the order of the tracks
    sides = {"above": {}, "below": {}}
    for terminal, side in (("C", "above"), ("E", "above"), ("B", "below")):
        for index, device in enumerate(row.pattern):
            if device == cells.DUMMY or (terminal == "B" and device in row.diodes):
                continue
            net = size.devices[device][terminal]
            start, stop = row.span(index, columns[terminal])
            # The ring's own net runs the whole row, out to the ring's sides
            if net in matched or net == size.ring_net:
                start, stop = row.left, row.right
            else:
                start, stop = start - space, stop + space
            low, high = sides[side].get(net, (start, stop))
            sides[side][net] = (min(low, start), max(high, stop))
    tracks = {}
    for side, first, direction in (("above", row.frame.top + space, 1),
                                   ("below", row.frame.bottom - space - track, -1)):
        # Take the cell's own order where it gives one (validate() holds it to these nets)
        order = (size.bus_order or {}).get(side)
        if order is None:
            chosen, _ = pcell.tracks(sides[side], space)
        else:
            chosen = {net: index for index, net in enumerate(order) if net is not None}
        tracks[side] = {}
        for net, (start, stop) in sides[side].items():
            bottom = first + direction * chosen[net] * (track + space)
            tracks[side][net] = db.Box(start, bottom, stop, bottom + track)
    return tracks


def strap_boxes(row, columns, tracks):
    """Return a unit's straps, each reaching the farthest track of its terminal so that every unit is wired alike."""
    devices = [device for device in row.pattern if device != cells.DUMMY]
    nets = row.size.devices
    tops = {terminal: max((tracks["above"][nets[device][terminal]].top for device in devices),
                          default=row.frame.top + bus_width()) for terminal in ("C", "E")}
    bottom = min((tracks["below"][nets[device]["B"]].bottom for device in devices if device not in row.diodes),
                 default=row.frame.bottom)
    return {"C": db.Box(columns["C"][0], row.collector.bottom, columns["C"][1], tops["C"]),
            "E": db.Box(columns["E"][0], row.emitter.bottom, columns["E"][1], tops["E"]),
            "B": db.Box(columns["B"][0], bottom, columns["B"][1], row.base.top)}


def draw_straps(row, straps, bar, tracks):
    """Draw the straps of every device's units, with their vias to the emitters and the buses."""
    for index, device in enumerate(row.pattern):
        if device == cells.DUMMY:
            continue
        nets = row.size.devices[device]
        shift = row.placements[index]
        strap = straps["C"].transformed(shift)
        pcell.rectangle(row.top, "Metal1", strap)
        pcell.via_array(row.top, "Via1", strap & tracks["above"][nets["C"]])
        if device in row.diodes:
            pcell.rectangle(row.top, "Metal1", bar.transformed(shift))
        else:
            strap = straps["B"].transformed(shift)
            pcell.rectangle(row.top, "Metal1", strap)
            pcell.via_array(row.top, "Via1", strap & tracks["below"][nets["B"]])
        strap = straps["E"].transformed(shift)
        pcell.rectangle(row.top, "Metal3", strap)
        pcell.via_array(row.top, "Via2", strap & row.emitter.transformed(shift))
        pcell.via_array(row.top, "Via2", strap & tracks["above"][nets["E"]])


def draw_buses(row, tracks):
    """Draw the buses with a pin on each net's first, the ring's net excepted, and return each net's buses."""
    buses = {}
    for side in ("above", "below"):
        for net, box in tracks[side].items():
            buses.setdefault(net, []).append(box)
    for net, boxes in buses.items():
        for index, box in enumerate(boxes):
            if index == 0 and net != row.size.ring_net:
                pcell.pin(row.top, "Metal2", net, box)
            else:
                pcell.rectangle(row.top, "Metal2", box)
    return buses


def draw_ring(row, buses):
    """Draw the guard ring around the row and its buses, and run the buses of its net into its sides."""
    ring = guard_ring.surround(row.top, row.size.ring_net)
    # The ring net's buses meet the ring's Metal1 at both ends
    for box in buses.get(row.size.ring_net, []):
        pcell.rectangle(row.top, "Metal2", db.Box(ring.outer.left, box.bottom, ring.outer.right, box.top))
        for end in (db.Box(ring.outer.left, box.bottom, ring.inner.left, box.top),
                    db.Box(ring.inner.right, box.bottom, ring.outer.right, box.top)):
            pcell.via_array(row.top, "Via1", end, margin=via_margin())
    return ring


def join_buses(row, columns, buses):
    """Join the buses of a net that runs both above and below the row, on Metal3 clear of the emitter straps."""
    width, space, margin, step = wire_width(), bus_space(), via_margin(), kit.grid_dbu()
    taken = [row.span(index, columns["E"]) for index, device in enumerate(row.pattern) if device != cells.DUMMY]
    for net, boxes in buses.items():
        if len(boxes) < 2 or net == row.size.ring_net:
            continue
        low = max(box.left for box in boxes) + margin
        high = min(box.right for box in boxes) - margin - width
        centre = (low + high) // 2 // step * step
        candidates = sorted(range(low, high + 1, step), key=lambda x: (abs(x - centre), x))
        x = next((x for x in candidates
                  if all(x + width + space <= start or x >= stop + space for start, stop in taken)), None)
        if x is None:
            raise kit.KitError(f"{row.size.cell}: no free column joins the buses of {net}")
        taken.append((x, x + width))
        join = db.Box(x, min(box.bottom for box in boxes), x + width, max(box.top for box in boxes))
        pcell.rectangle(row.top, "Metal3", join)
        for box in boxes:
            pcell.via_array(row.top, "Via2", join & box, margin=margin)


def draw_dummies(row, straps, ring):
    """Short each dummy's collector, base and emitters to the ring."""
    collector, base, width = row.collector, row.base, wire_width()
    for index, device in enumerate(row.pattern):
        if device != cells.DUMMY:
            continue
        shift = row.placements[index]
        pcell.rectangle(row.top, "Metal1", db.Box(collector.left, collector.bottom,
                                                  collector.left + width, ring.inner.top).transformed(shift))
        pcell.rectangle(row.top, "Metal1", db.Box(straps["B"].left, ring.inner.bottom,
                                                  straps["B"].right, base.top).transformed(shift))
        for emitter_metal in row.emitter_metals:
            pcell.rectangle(row.top, "Metal1", db.Box(emitter_metal.left, base.top, emitter_metal.right,
                                                      emitter_metal.bottom).transformed(shift))


def primitive_record(row, buses, ring):
    """Return the cell's record: a pin on each net's first bus and the ring's net on the ring, devices, groups."""
    size = row.size
    record = Primitive(cell=row.top.name, parameters={"nx": size.nx, "pattern": row.pattern})
    for net, boxes in buses.items():
        if net != size.ring_net:
            record.pins.append(Pin(net, "Metal2", box_um(boxes[0])))
    record.pins.append(Pin(size.ring_net, "Metal1", box_um(ring.pin)))
    record.devices = {name: Device("npn", row.pattern.count(name), dict(nets)) for name, nets in size.devices.items()}
    for group in size.groups:
        record.groups.append(Group(name=group["name"], kind=group["kind"],
                                   devices={name: dict(size.devices[name]) for name in group["devices"]},
                                   dummy_net=size.ring_net, ring_net=size.ring_net,
                                   pairs=[list(pair) for pair in group.get("pairs", ())]))
    return record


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
