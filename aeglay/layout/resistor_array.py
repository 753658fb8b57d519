"""Arrays of equal rppd units."""

import klayout.db as db

from aeglay import cells, kit
from aeglay.layout import guard_ring, pcell
from aeglay.record import Device, Group, Pin, Primitive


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


def unit_terminals(unit):
    """The two Metal1 pin boxes of an rppd unit, lower first."""
    layout = unit.layout()
    boxes = [polygon.bbox() for polygon in
             db.Region(unit.begin_shapes_rec(pcell.layer_index(layout, "Metal1.pin"))).merged().each()]
    if len(boxes) != 2:
        raise kit.KitError(f"{unit.name}: expected two Metal1 pins, found {len(boxes)}")
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def implant_box(unit):
    boxes = [polygon.bbox() for polygon in
             db.Region(unit.begin_shapes_rec(pcell.layer_index(unit.layout(), "pSD"))).merged().each()]
    if len(boxes) != 1:
        raise kit.KitError(f"{unit.name}: expected one pSD shape, found {len(boxes)}")
    return boxes[0]


def build(layout, size):
    """Draw a row of rppd units, its series joins and its ring in a new top cell, and return its record.

    Each string runs through its units in the order of their numbers. Its first unit enters at the
    top, and each unit leaves at the other end, so the joins alternate between the tracks above the
    row and those below it. A string that continues another one enters at the end where that one left.
    """
    size.validate()
    top = layout.create_cell(size.cell)
    unit = pcell.pcell(layout, "rppd", w=f"{size.width}u", l=f"{size.length}u", b="0")
    low_pin, high_pin = unit_terminals(unit)
    if high_pin.bottom <= low_pin.top:
        raise kit.KitError(f"{unit.name}: its terminals are not at its two ends")
    step = kit.grid_dbu()
    width, space, strap, margin = bus_width(), bus_space(), strap_width(), via_margin()

    # Units abutted at the width of their pSD, so that the implants merge
    pitch = implant_box(unit).width()
    order = list(size.order)
    for index in range(len(order)):
        pcell.place(top, unit, index * pitch, 0)
    frame = unit.bbox()
    left, right = frame.left, (len(order) - 1) * pitch + frame.right

    # Ends of each unit: the net at its top and at its bottom
    ends = {}
    for string, start in size.entries().items():
        nodes = size.string(string).nodes()
        at_top = start == "top"
        for number in range(1, size.string(string).units + 1):
            entry, leave = nodes[number - 1], nodes[number]
            ends[f"{string}_{number}"] = (entry, leave) if at_top else (leave, entry)
            at_top = not at_top

    def strap_span(index, pin):
        start = (pin.center().x + index * pitch - strap // 2) // step * step
        return start, start + strap

    # Tracks above the row for the nets at the units' tops, below it for those at their bottoms
    reach = kit.snap_up(0.6)
    sides = {"above": {}, "below": {}}
    for index, name in enumerate(order):
        if name == cells.DUMMY:
            continue
        for side, net, pin in (("above", ends[name][0], high_pin), ("below", ends[name][1], low_pin)):
            if net == size.ring_net:
                continue
            start, stop = strap_span(index, pin)
            low, high = sides[side].get(net, (start - reach, stop + reach))
            sides[side][net] = (min(low, start - reach), max(high, stop + reach))
    above, above_count = pcell.tracks(dict(sorted(sides["above"].items(), key=lambda item: (item[1][0], item[0]))),
                                      space)
    below, below_count = pcell.tracks(dict(sorted(sides["below"].items(), key=lambda item: (item[1][0], item[0]))),
                                      space)

    def track(side, net):
        start, stop = sides[side][net]
        if side == "above":
            bottom = frame.top + space + above[net] * (width + space)
        else:
            bottom = frame.bottom - space - width - below[net] * (width + space)
        return db.Box(start, bottom, stop, bottom + width)

    buses = {}
    for side in ("above", "below"):
        for net in sides[side]:
            buses.setdefault(net, []).append(track(side, net))
    top_edge = frame.top + space + above_count * (width + space)
    bottom_edge = frame.bottom - space - below_count * (width + space)
    content = db.Box(left, bottom_edge, right, top_edge)
    ring = guard_ring.surround(top, size.ring_net, content)

    # Buses, a pin on the first bus of each port and a label on that of each inner node
    ports = set(size.ports)
    for net, boxes in buses.items():
        for index, box in enumerate(boxes):
            if index == 0 and net in ports:
                pcell.pin(top, "Metal2", net, box)
            else:
                pcell.rectangle(top, "Metal2", box)
            if index == 0 and net not in ports:
                pcell.label(top, "Metal2", net, box)

    # Straps, to a track or, on the ring's net and for a dummy, to the ring
    for index, name in enumerate(order):
        nets = (size.ring_net, size.ring_net) if name == cells.DUMMY else ends[name]
        for side, net, pin in (("above", nets[0], high_pin), ("below", nets[1], low_pin)):
            start, stop = strap_span(index, pin)
            placed = pin.transformed(db.Trans(index * pitch, 0))
            if net == size.ring_net:
                far = ring.inner.top + ring.width // 2 if side == "above" else ring.inner.bottom - ring.width // 2
                box = db.Box(start, min(placed.center().y, far), stop, max(placed.center().y, far))
                pcell.rectangle(top, "Metal1", box)
                continue
            bus = track(side, net)
            box = db.Box(start, min(placed.center().y, bus.bottom), stop, max(placed.center().y, bus.top))
            pcell.rectangle(top, "Metal1", box)
            pcell.via_array(top, "Via1", box & bus, margin=margin)

    # Record
    record = Primitive(cell=top.name, parameters={"w": size.width, "l": size.length, "order": [order]})
    for net, boxes in buses.items():
        if net in ports:
            record.pins.append(Pin(net, "Metal2", box_um(boxes[0])))
    record.pins.append(Pin(size.ring_net, "Metal1", box_um(ring.pin)))
    for string in size.strings:
        record.devices[string.name] = Device("rppd", string.units, {"A": string.top, "B": string.bottom},
                                             nodes=string.nodes())
    for group in size.groups:
        record.groups.append(Group(name=group["name"], kind=group["kind"],
                                   devices={name: {"A": size.string(name).top, "B": size.string(name).bottom}
                                            for name in group["devices"]},
                                   dummy_net=size.ring_net, ring_net=size.ring_net))
    return top, record


def box_um(box):
    return [round(value * kit.DBU_UM, 3) for value in (box.left, box.bottom, box.right, box.top)]


# A single resistor folded by the PCell's bends

def folded_length(unit, width_dbu):
    """The length that LVS and extraction give an rppd, its PolyRes area over its width."""
    body = db.Region(unit.begin_shapes_rec(pcell.layer_index(unit.layout(), "PolyRes"))).merged()
    return sum(polygon.area() for polygon in body.each()) // width_dbu


def folded_unit(layout, width, length, bends):
    """An rppd PCell of the given bends whose PolyRes area over its width is the given length.

    Each bend adds PolyRes of its own, so each stripe is drawn shorter than length over the stripes.
    The area grows linearly with the stripe length, so one trial variant finds it.
    """
    step = kit.grid_dbu()
    width_dbu, target = kit.dbu(width), kit.dbu(length)
    stripes = bends + 1
    trial = target // stripes // step * step
    first = pcell.pcell(layout, "rppd", w=f"{width}u", l=f"{trial * kit.DBU_UM:.3f}u", b=str(bends))
    excess = folded_length(first, width_dbu) - trial * stripes
    stripe = (target - excess) // stripes // step * step
    unit = pcell.pcell(layout, "rppd", w=f"{width}u", l=f"{stripe * kit.DBU_UM:.3f}u", b=str(bends))
    if folded_length(unit, width_dbu) != target:
        raise kit.KitError(f"rppd of {bends} bends: no stripe on the grid gives {length} um, "
                           f"{stripe * kit.DBU_UM:.3f} um stripes give {folded_length(unit, width_dbu) * kit.DBU_UM:.3f}")
    return unit, stripe


def build_folded(layout, size):
    """Draw one rppd folded by the PCell's bends, its two ends brought out below it, in a ring."""
    if size.bends % 2 == 0:
        raise kit.KitError(f"{size.cell}: an even number of bends puts the ends at opposite sides; give an odd one")
    top = layout.create_cell(size.cell)
    unit, stripe = folded_unit(layout, size.width, size.length, size.bends)
    pins = sorted(unit_terminals_any(unit), key=lambda box: box.left)
    pcell.place(top, unit, 0, 0)
    frame = unit.bbox()
    step = kit.grid_dbu()
    width, space, strap, margin = bus_width(), bus_space(), strap_width(), via_margin()

    # One bus below the resistor for each end, the left end on the upper bus
    boxes = {}
    for index, (net, pin) in enumerate(zip((size.top_net, size.bottom_net), pins)):
        bottom = frame.bottom - space - width - index * (width + space)
        bus = db.Box(pin.left - space, bottom, pin.right + space, bottom + width)
        start = (pin.center().x - strap // 2) // step * step
        box = db.Box(start, bus.bottom, start + strap, pin.center().y)
        pcell.rectangle(top, "Metal1", box)
        pcell.via_array(top, "Via1", box & bus, margin=margin)
        boxes[net] = bus
    # Run each bus from its end outward to the resistor's edge, so that neither lies over the other and a
    # via stack can reach each from above
    left = min(box.left for box in boxes.values())
    right = max(box.right for box in boxes.values())
    for index, (net, bus) in enumerate(boxes.items()):
        bus = db.Box(left, bus.bottom, bus.right, bus.top) if index == 0 else db.Box(bus.left, bus.bottom, right, bus.top)
        pcell.pin(top, "Metal2", net, bus)
        boxes[net] = bus
    ring = guard_ring.surround(top, size.ring_net)

    record = Primitive(cell=top.name, parameters={"w": size.width, "length": size.length, "bends": size.bends,
                                                   "stripe_um": stripe * kit.DBU_UM})
    for net, bus in boxes.items():
        record.pins.append(Pin(net, "Metal2", box_um(bus)))
    record.pins.append(Pin(size.ring_net, "Metal1", box_um(ring.pin)))
    record.devices[size.name] = Device("rppd", 1, {"A": size.top_net, "B": size.bottom_net},
                                       nodes=[size.top_net, size.bottom_net])
    return top, record


def unit_terminals_any(unit):
    layout = unit.layout()
    boxes = [polygon.bbox() for polygon in
             db.Region(unit.begin_shapes_rec(pcell.layer_index(layout, "Metal1.pin"))).merged().each()]
    if len(boxes) != 2:
        raise kit.KitError(f"{unit.name}: expected two Metal1 pins, found {len(boxes)}")
    return boxes
