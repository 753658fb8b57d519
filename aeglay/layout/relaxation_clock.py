"""Relaxation clock tile."""

from dataclasses import asdict

import klayout.db as db

from aeglay import kit
from aeglay.blocks import relaxation_clock as block
from aeglay.layout import device_row, pcell, router, tile_cells
from aeglay.record import Pin, Primitive

BUILDERS = {
    "tail_mirror": tile_cells.tail_mirror,
    "tail_sources": tile_cells.tail_sources,
    "bias_mirror": tile_cells.bias_mirror,
    "npn_pair": tile_cells.npn_pair,
    "cascode_pair": tile_cells.cascode_pair,
    "follower_clamps": tile_cells.follower_clamps,
    "reference_npn": tile_cells.reference_npn,
    "bias_npn": tile_cells.bias_npn,
    "load_strings": tile_cells.load_strings,
    "reference_resistor": tile_cells.reference_resistor,
    "cascode_resistor": tile_cells.cascode_resistor,
    "timing_cap": tile_cells.timing_cap,
}
for row_name in block.DEVICE_ROWS:
    BUILDERS[row_name] = (lambda name: lambda layout: device_row.build(layout, block.device_row_size(name)))(row_name)

PORTS = ("VDD", "VSS", "EN", "CLK")
# Routing room around the cells, um. The routing grid starts at its edge, and at 1.2 and 1.8 um a pin of
# this floorplan found no free track.
MARGIN = 1.4
PLANE_WINDOW = 1.0           # um around each pin of E1 and E2 under C_T, where a via stack may pass the plane
SUPPLY_WIDTH = 0.6           # um, VDD and VSS wires
SMALL_PIN = 1.5              # um, side of the square under whose area a supply pin keeps the tracks over it
# Timing and switching nets first, so that they take the shortest routes; the supplies last
FIRST = ("E1", "E2", "B1", "B2", "C1", "C2", "T1", "T2", "L1", "L2", "NG", "VCAS")
LAST = ("VDD", "VSS")

# Bias nets are kept a keep-out farther from the wires of switching nets, and each side of the core
# from the other, because a few fF from CLK onto W moved X by 160 mV in the extracted tile
QUIET = ("W", "WM", "Y", "X", "QC", "P", "NG", "BR", "H", "J", "D", "S", "VCAS")
SWITCHING = ("E1", "E2", "B1", "B2", "C1", "C2", "L1", "L2", "T1", "T2", "CS", "N1", "N2", "N3", "CO", "Q1ON",
             "CLKB", "CLK", "NA")
SIDES = (("E1", "E2"), ("B1", "B2"), ("C1", "C2"), ("L1", "L2"), ("T1", "T2"))
KEEPOUT = 1.0                # um


def avoided(net):
    """The nets whose wires a net keeps the keep-out from."""
    if net in QUIET:
        return frozenset(SWITCHING)
    if net in SWITCHING:
        other = {second if first == net else first for first, second in SIDES if net in (first, second)}
        return frozenset(QUIET) | other
    return frozenset()


class TileError(ValueError):
    """A floorplan that cannot be drawn."""


def place(floorplan, sizes, stacked=None):
    """Frames in database units, refusing a corner off the grid or two cells that overlap.

    A cell that stacked names lies over another cell on layers that cell does not use, so the two
    must overlap. The upper cell may reach beyond the lower one, but not over any other cell.
    """
    stacked = stacked or {}
    step = kit.grid_dbu()
    boxes = {}
    for name, (x, y) in floorplan.items():
        left, bottom = round(x / kit.DBU_UM), round(y / kit.DBU_UM)
        if left % step or bottom % step or abs(left * kit.DBU_UM - x) > 1e-9 or abs(bottom * kit.DBU_UM - y) > 1e-9:
            raise TileError(f"{name} is placed at {x}, {y} um, off the {kit.grid_um()} um grid")
        width, height = sizes[name]
        boxes[name] = db.Box(left, bottom, left + width, bottom + height)
    for upper, lower in stacked.items():
        if upper not in boxes or lower not in boxes:
            raise TileError(f"{upper} is stacked over {lower}, which the floorplan does not hold both of")
        if not boxes[upper].overlaps(boxes[lower]):
            raise TileError(f"{upper} is stacked over {lower} but does not lie over it")
    names = sorted(boxes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if stacked.get(first) == second or stacked.get(second) == first:
                continue
            if boxes[first].overlaps(boxes[second]):
                raise TileError(f"{first} and {second} overlap in the floorplan")
    return boxes


def unit_span(cell):
    """The box of the Activ of a cell's PCell instances, its units, in the cell's coordinates; rings and ties do not count."""
    activ = pcell.layer_index(cell.layout(), "Activ")
    units = db.Box()
    for instance in cell.each_inst():
        units += instance.cell.bbox_per_layer(activ).transformed(instance.trans)
    return units


def mim_span(cell):
    return db.Region(cell.begin_shapes_rec(pcell.layer_index(cell.layout(), "MIM"))).bbox()


def centred_corner(upper_cell, lower_cell, lower_corner):
    """The corner in um of the upper cell's frame that puts the centre of its MIM over the centre of the lower cell's units."""
    units, mim = unit_span(lower_cell), mim_span(upper_cell)
    if units.empty() or mim.empty():
        raise TileError(f"{upper_cell.name} has no MIM or {lower_cell.name} no units to centre it over")
    step = kit.grid_dbu()
    lower_frame, upper_frame = lower_cell.bbox(), upper_cell.bbox()
    corner = []
    for lower_at, unit_middle, lower_edge, mim_middle, upper_edge in (
            (lower_corner[0], units.center().x, lower_frame.left, mim.center().x, upper_frame.left),
            (lower_corner[1], units.center().y, lower_frame.bottom, mim.center().y, upper_frame.bottom)):
        shift = unit_middle - lower_edge - (mim_middle - upper_edge)
        corner.append(lower_at + round(shift / step) * step * kit.DBU_UM)
    return tuple(round(value, 3) for value in corner)


def covered(upper_cell, upper_offset, lower_cell, lower_offset):
    """Check that the MIM of the upper cell spans the Activ of every unit that the lower cell places."""
    mim = mim_span(upper_cell).moved(*upper_offset)
    units = unit_span(lower_cell).moved(*lower_offset)
    if units.empty() or not units.inside(mim):
        raise TileError(f"the units of {lower_cell.name} span {router.box_text(units)}, beyond the MIM of "
                        f"{upper_cell.name} at {router.box_text(mim)}")
    return units


def loop_capacitor(layout, top, corner):
    """CY, its top plate Y led out on a TopMetal1 leg past its bottom plate, where a via stack reaches it.

    Return the pins, and the boxes of its MIM and of its plates with the leg.
    """
    side = block.ClockSize().bias.loop_capacitor_side
    unit = pcell.pcell(layout, "cmim", w=f"{side}u", l=f"{side}u")
    x, y = (round(value / kit.DBU_UM) for value in corner)
    pcell.place(top, unit, x, y)
    plates = {name: db.Region(unit.begin_shapes_rec(pcell.layer_index(layout, name))).merged().bbox().moved(x, y)
              for name in ("MIM", "Metal5", "TopMetal1")}
    step = kit.grid_dbu()
    width = kit.rule_dbu("TM1_a")
    middle = plates["TopMetal1"].center().y // step * step
    end = plates["Metal5"].right + kit.rule_dbu("TM1_b") + 2 * width
    leg = db.Box(plates["TopMetal1"].right - width, middle - width // 2, end, middle - width // 2 + width)
    pcell.rectangle(top, "TopMetal1", leg)
    bottom = plates["Metal5"]
    return [("Y", router.Pin("TopMetal1", db.Box(end - width, leg.bottom, end, leg.top))),
            ("VSS", router.Pin("Metal5", db.Box(bottom.left, bottom.bottom, bottom.left + kit.snap_up(1.0),
                                                bottom.top)))], plates["MIM"], bottom + leg


def plane_outline(cap_cell, offset):
    """The box of the VSS plane under C_T: the bottom plates and the dummies' bar."""
    layout = cap_cell.layout()
    return db.Region(cap_cell.begin_shapes_rec(pcell.layer_index(layout, "Metal5"))).merged().bbox().moved(*offset)


def vss_plane(top, cap_cell, cap_record, offset, routed):
    """Draw the VSS plane on Metal4 under C_T's bottom plates, joined by Via4 to the dummies' bar.

    The plane is one solid sheet. Metal4 wider than 30 um needs slits (Slt.c.M4), and no slit may lie
    under MIM (Slt.e1), so the one row of C_T keeps it under that width. It is cut back by the
    wide-metal space (Mn.f) from Metal4 of any other net, which leaves openings only where a via stack
    of another net passes.
    """
    layout = top.layout()
    outline = plane_outline(cap_cell, offset)
    bars = [router.pin_from_record(pin, offset).box for pin in cap_record.pins
            if pin.name == "VSS" and pin.layer == "Metal5"]
    if len(bars) != 1:
        raise TileError(f"timing_cap has {len(bars)} Metal5 pins on VSS, not the one of the dummies' bar, so the "
                        f"VSS plane cannot be joined")
    bar = bars[0]

    # Keep the wide-metal space from other nets, and take in VSS's own Metal4 at the plane's edge
    space = kit.rule_dbu("Mn_f")
    others, own = db.Region(), db.Region()
    for net, shapes in routed.items():
        for layer, box in shapes.shapes:
            if layer == "Metal4":
                (own if net == "VSS" else others).insert(box)
    area = db.Region(outline)
    for polygon in own.merged().each():
        if polygon.bbox().overlaps(outline.enlarged(space, space)):
            area.insert(polygon.bbox())
    # Close gaps under the wide-metal space between the plane and VSS's own Metal4
    area = area.merged().sized(space).sized(-space)

    plane = (area.merged() - others.sized(space)).merged()
    widest = max((min(polygon.bbox().width(), polygon.bbox().height()) for polygon in plane.each()), default=0)
    if widest > kit.dbu(30.0):
        raise TileError(f"the VSS plane is {widest * kit.DBU_UM:.2f} um wide, over the 30 um that needs no slit")
    for polygon in plane.each():
        top.shapes(pcell.layer_index(layout, "Metal4")).insert(polygon)

    # Via4 from the plane to the bar, clear of the router's own Via4 into the bar
    routed_vias = db.Region([box for shapes in routed.values() for layer, box in shapes.shapes if layer == "Via4"])
    scratch = layout.create_cell(f"{top.name}_plane_vias")
    for polygon in plane.each():
        joint = bar & polygon.bbox()
        least = kit.rule_dbu("Vn_a") + 2 * kit.rule_dbu("Vn_c1")
        if not joint.empty() and joint.width() >= least and joint.height() >= least:
            pcell.via_array(scratch, "Via4", joint, margin=kit.rule_dbu("Vn_c1"))
    vias = db.Region(scratch.shapes(pcell.layer_index(layout, "Via4")))
    vias = vias.outside(routed_vias.sized(kit.rule_dbu("Vn_b")))
    layout.delete_cell(scratch.cell_index())
    top.shapes(pcell.layer_index(layout, "Via4")).insert(vias)
    count = vias.count()
    holes = sum(polygon.holes() for polygon in plane.each())
    print(f"relaxation_clock: VSS plane of {plane.area() * kit.DBU_UM ** 2:.0f} um2 on Metal4 under C_T, "
          f"{plane.count()} sheet(s) with {holes} opening(s), {count} Via4 to the dummies' bar", flush=True)
    return plane


def build(layout, floorplan=None, stacked=None):
    """Draw every cell of the floorplan, CY and the ports, and join them with the router."""
    floorplan = dict(floorplan or block.FLOORPLAN)
    stacked = block.STACKED if stacked is None else stacked
    placed_twice = sorted(set(stacked) & set(floorplan))
    if placed_twice:
        raise TileError(f"{', '.join(placed_twice)} lie over another cell, which places them; leave them out of "
                        f"the floorplan")
    missing = sorted(set(BUILDERS) - set(floorplan) - set(stacked))
    unknown = sorted(set(floorplan) - set(BUILDERS))
    if missing or unknown:
        raise TileError(f"the floorplan lacks {', '.join(missing) or 'nothing'} and has no generator for "
                        f"{', '.join(unknown) or 'nothing'}")
    top = layout.create_cell("relaxation_clock")

    # Cells
    built = {}
    for name in list(floorplan) + list(stacked):
        print(f"relaxation_clock: drawing {name}", flush=True)
        built[name] = BUILDERS[name](layout)

    # Centre each stacked cell's MIM over the units of the cell below it
    for upper, lower in stacked.items():
        if lower not in floorplan:
            raise TileError(f"{upper} is stacked over {lower}, which the floorplan does not hold")
        floorplan[upper] = centred_corner(built[upper][0], built[lower][0], floorplan[lower])
    sizes = {name: (cell.bbox().width(), cell.bbox().height()) for name, (cell, _) in built.items()}
    boxes = place(floorplan, sizes, stacked)
    pins, offsets = {}, {}
    for name, (cell, record) in built.items():
        frame = cell.bbox()
        offset = (boxes[name].left - frame.left, boxes[name].bottom - frame.bottom)
        offsets[name] = offset
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*offset)))
        nets = record.parameters.get("nets", {})
        for pin in record.pins:
            net = nets.get(pin.name, pin.name)
            if not isinstance(net, str):
                raise TileError(f"{name}: pin {pin.name} names no net")
            pins.setdefault(net, []).append(router.pin_from_record(pin, offset))

    # C_T over the tail mirror's units
    for upper, lower in stacked.items():
        covered(built[upper][0], offsets[upper], built[lower][0], offsets[lower])

    # CY over the cell that LOOP_CAPACITOR_OVER names, clear of every other cell
    cap_pins, cap_mim, cap_box = loop_capacitor(layout, top, block.LOOP_CAPACITOR)
    below = block.LOOP_CAPACITOR_OVER
    for name, box in boxes.items():
        if name == below and not cap_box.inside(box):
            raise TileError(f"CY reaches beyond {name}, which it lies over")
        if name != below and box.overlaps(cap_box):
            raise TileError(f"CY overlaps {name}")
    for net, pin in cap_pins:
        pins.setdefault(net, []).append(pin)

    # Ports on Metal2 at the tile's edge
    content = top.bbox()
    margin = kit.dbu(MARGIN)
    step = kit.grid_dbu()
    area = content.enlarged(margin, margin)
    # Start the grid at the routing corner, or whole pitches beyond it where the cells reach farther, so
    # that the tracks fall on the same lines in every copy of the tile
    pitch = router.Rules().pitch()
    corner = [kit.dbu(value) for value in block.ROUTING_CORNER]
    left = corner[0] - max(0, -(-(corner[0] - area.left) // pitch)) * pitch
    bottom = corner[1] - max(0, -(-(corner[1] - area.bottom) // pitch)) * pitch
    area = db.Box(left, bottom, area.right, area.top)
    area = db.Box(area.left // step * step, area.bottom // step * step, -(-area.right // step) * step,
                  -(-area.top // step) * step)
    port_size = (kit.snap_up(1.2), kit.snap_up(0.6))
    ports = {}
    for name in PORTS:
        edge, height = block.PORT_PLACES[name]
        bottom = kit.dbu(height)
        if not area.bottom <= bottom <= area.top - port_size[1]:
            raise TileError(f"port {name} at {height} um lies beyond the tile's edge")
        left = area.left if edge == "left" else area.right - port_size[0]
        if edge not in ("left", "right"):
            raise TileError(f"port {name} is placed on the {edge} edge; ports stand on the left or right edge")
        box = db.Box(left, bottom, left + port_size[0], bottom + port_size[1])
        pcell.pin(top, "Metal2", name, box)
        ports[name] = box
        pins.setdefault(name, []).append(router.Pin("Metal2", box))

    # Route every net with two pins or more
    # A net with one pin is whole inside its cell (WM between DW1 and DW2) and has nothing to route
    single = sorted(net for net, net_pins in pins.items() if len(net_pins) < 2)
    if single:
        print(f"relaxation_clock: whole inside one cell, not routed: {', '.join(single)}", flush=True)
    routed_pins = {net: net_pins for net, net_pins in pins.items() if len(net_pins) > 1}
    order = [net for net in FIRST if net in routed_pins]
    order += sorted(net for net in routed_pins if net not in FIRST and net not in LAST)
    order += [net for net in LAST if net in routed_pins]
    nets = [router.Net(net, routed_pins[net], width=kit.dbu(SUPPLY_WIDTH) if net in LAST else 0,
                       avoid=avoided(net), keepout=kit.dbu(KEEPOUT)) for net in order]
    print(f"relaxation_clock: routing {len(nets)} nets of {sum(len(net.pins) for net in nets)} pins", flush=True)
    # Keep Metal4 under C_T and CY for VSS, so that no other net runs beneath the plates
    space = kit.rule_dbu("Mn_f")
    tile_router = router.Router(top, area)
    tile_router.obstacles["Metal4"].append(("reserved for VSS", cap_mim.enlarged(space, space)))
    # Hold the tracks over CY's bottom plate and over each small pin of the supplies, which route last, so
    # that a wire of an earlier net cannot take the only way in. CY lies over a cell's wiring, and a short
    # bus between other buses of its cell is reached only through the Metal3 over it.
    held = [(layer, "VSS", pin.box.enlarged(space, space)) for net, pin in cap_pins if net == "VSS"
            for layer in (router.HORIZONTAL, router.VERTICAL)]
    held += [(router.VERTICAL, net, pin.box.enlarged(space, space)) for net in LAST for pin in routed_pins.get(net, [])
             if pin.box.area() <= kit.dbu(SMALL_PIN) ** 2]
    for layer, net, box in held:
        tile_router.obstacles[layer].append((f"reserved for {net}", box))
    for upper in stacked:
        if upper == "timing_cap":
            # Open a window in the plane's reservation around every pin of E1 and E2 under C_T, C_T's own
            # included, for the stacks that rise to them
            outline = db.Region(plane_outline(built[upper][0], offsets[upper]).enlarged(space, space))
            for net in ("E1", "E2"):
                for pin in pins[net]:
                    if pin.box.inside(outline.bbox()):
                        window = pin.box.enlarged(kit.dbu(PLANE_WINDOW), kit.dbu(PLANE_WINDOW))
                        outline -= db.Region(window)
            for piece in outline.decompose_convex_to_region().each():
                tile_router.obstacles["Metal4"].append(("reserved for VSS", piece.bbox()))
    routed = tile_router.route(nets)

    # VSS plane under C_T
    for upper in stacked:
        if upper == "timing_cap":
            vss_plane(top, built[upper][0], built[upper][1], offsets[upper], routed)

    # A label of every net in the top cell, on its largest wire or, for a net inside one cell, on its pin
    labels = {}
    for net in order:
        wires = [(layer, box) for layer, box in routed[net].shapes if layer in ("Metal2", "Metal3")]
        if not wires:
            raise TileError(f"net {net} has no wire to label")
        labels[net] = max(wires, key=lambda item: item[1].width() * item[1].height())
    for net in single:
        labels[net] = (pins[net][0].layer, pins[net][0].box)
    for net, (layer, box) in labels.items():
        if net not in PORTS:
            pcell.label(top, layer, net, box)

    record = Primitive(cell=top.name, parameters={
        "placements": {name: [boxes[name].left, boxes[name].bottom] for name in boxes},
        "offsets": {name: list(offset) for name, offset in offsets.items()},
        "frames": {name: [box.left, box.bottom, box.right, box.top] for name, box in boxes.items()},
        "stacked": dict(stacked),
        "primitives": {name: asdict(record) for name, (_, record) in built.items() if record.groups},
        "labels": {net: [layer, box.center().x, box.center().y] for net, (layer, box) in labels.items()},
        "nets": {net.name: [[pin.layer, pin.box.left, pin.box.bottom, pin.box.right, pin.box.top] for pin in net.pins]
                 for net in nets}})
    for name, box in ports.items():
        record.pins.append(Pin(name, "Metal2", [round(value * kit.DBU_UM, 3) for value in
                                                (box.left, box.bottom, box.right, box.top)]))
    return top, record
