"""Common-centroid npn13G2 pair."""

import klayout.db as db

from aeglay import cells, kit
from aeglay.layout import guard_ring, pcell
from aeglay.record import Group, Pin, Primitive


def wire_width():
    return kit.snap_up(0.8)


def bus_space():
    return kit.snap_up(0.6)


def build(layout, size=cells.NpnPairSize()):
    """Draw the pair in a new top cell and return its record."""
    size.validate()
    top = layout.create_cell("npn_pair")
    unit = pcell.pcell(layout, "npn13G2", Nx=size.nx, le=cells.NPN_EMITTER_LENGTH, we=cells.NPN_EMITTER_WIDTH)
    pins = pcell.terminals(unit, ["C", "B", "E"])
    collector = pins["C"][1]
    base = pins["B"][1]
    emitter = pins["E"][1]
    frame = unit.bbox()
    width = wire_width()
    space = bus_space()

    # Row of units, pSD frames abutted
    pattern = cells.npn_pair_pattern(size.units)
    pitch = frame.width()
    origins = [index * pitch for index in range(len(pattern))]
    for x in origins:
        pcell.place(top, unit, x, 0)
    left = origins[0] + frame.left
    right = origins[-1] + frame.right

    # Buses, collectors and emitters above the row, bases below
    above = [frame.top + space + index * (width + space) for index in range(4)]
    below = [frame.bottom - space - width - index * (width + space) for index in range(2)]
    buses = {"C1": above[0], "C2": above[1], "E1": above[2], "E2": above[3], "B1": below[0], "B2": below[1]}
    for name, bottom in buses.items():
        pcell.pin(top, "Metal2", name, bus_box(left, right, bottom, width))

    # Straps of every unit, the same for both devices
    collector_strap = db.Box(collector.left, collector.bottom, collector.left + width, above[1] + width)
    emitter_strap = db.Box(emitter.right - width, emitter.bottom, emitter.right, above[3] + width)
    base_strap = db.Box(base.center().x - width // 2, below[1], base.center().x + width // 2, base.top)
    for device, x in zip(pattern, origins):
        if device == "dummy":
            continue
        nets = cells.NPN_PAIR_DEVICES[device]
        shift = db.Trans(x, 0)
        strap = collector_strap.transformed(shift)
        pcell.rectangle(top, "Metal1", strap)
        pcell.via_array(top, "Via1", strap & bus_box(left, right, buses[nets["C"]], width))
        strap = base_strap.transformed(shift)
        pcell.rectangle(top, "Metal1", strap)
        pcell.via_array(top, "Via1", strap & bus_box(left, right, buses[nets["B"]], width))
        strap = emitter_strap.transformed(shift)
        pcell.rectangle(top, "Metal3", strap)
        pcell.via_array(top, "Via2", strap & emitter.transformed(shift))
        pcell.via_array(top, "Via2", strap & bus_box(left, right, buses[nets["E"]], width))

    # Guard ring around the row and its buses
    ring = guard_ring.surround(top, "VSS")

    # Dummies shorted to the ring
    emitter_metal = emitter_contact(unit)
    for device, x in zip(pattern, origins):
        if device != "dummy":
            continue
        shift = db.Trans(x, 0)
        pcell.rectangle(top, "Metal1", db.Box(collector.left, collector.bottom,
                                              collector.left + width, ring.inner.top).transformed(shift))
        pcell.rectangle(top, "Metal1", db.Box(base_strap.left, ring.inner.bottom,
                                              base_strap.right, base.top).transformed(shift))
        pcell.rectangle(top, "Metal1", db.Box(emitter_metal.left, base.top, emitter_metal.right,
                                              emitter_metal.bottom).transformed(shift))

    # Record for the checks
    record = Primitive(cell=top.name, parameters={"units": size.units, "nx": size.nx})
    for name, bottom in buses.items():
        record.pins.append(Pin(name, "Metal2", box_um(bus_box(left, right, bottom, width))))
    record.pins.append(Pin("VSS", "Metal1", box_um(ring.pin)))
    record.groups.append(Group(name="pair", kind="npn_common_centroid", devices=cells.NPN_PAIR_DEVICES,
                               dummy_net="VSS", ring_net="VSS"))
    return top, record


def bus_box(left, right, bottom, width):
    return db.Box(left, bottom, right, bottom + width)


def box_um(box):
    return [round(value * kit.DBU_UM, 3) for value in (box.left, box.bottom, box.right, box.top)]


def emitter_contact(unit):
    """Return the Metal1 shape of a unit that lies over its emitter window."""
    layout = unit.layout()
    window = db.Region(unit.begin_shapes_rec(pcell.layer_index(layout, "EmWind")))
    metal = db.Region(unit.begin_shapes_rec(pcell.layer_index(layout, "Metal1"))).merged()
    over = metal.interacting(window)
    if over.count() != 1:
        raise kit.KitError(f"{unit.name}: expected one Metal1 shape over the emitter, found {over.count()}")
    return over.bbox()
