"""Common-centroid cap_cmim array."""

import klayout.db as db

from aeglay import kit
from aeglay.layout import pcell
from aeglay.record import Device, Group, Pin, Primitive


def plates(unit):
    """The MIM, Metal5 and TopMetal1 boxes of a cap_cmim unit."""
    layout = unit.layout()
    found = {}
    for name in ("MIM", "Metal5", "TopMetal1"):
        boxes = [polygon.bbox() for polygon in
                 db.Region(unit.begin_shapes_rec(pcell.layer_index(layout, name))).merged().each()]
        if len(boxes) != 1:
            raise kit.KitError(f"{unit.name}: expected one {name} shape, found {len(boxes)}")
        found[name] = boxes[0]
    return found


def stack_sizes():
    """A TopVia1 with its Metal5 and TopMetal1 enclosures, and the widths of the wires around it."""
    via = kit.rule_dbu("TV1_a")
    return {
        "via": via,
        "metal5": via + 2 * kit.rule_dbu("TV1_c"),
        "top": max(kit.rule_dbu("TM1_a"), via + 2 * kit.rule_dbu("TV1_d")),
        "top_enclosure": kit.rule_dbu("TV1_d"),
        "metal5_enclosure": kit.rule_dbu("TV1_c"),
    }


def gap(unit_plates):
    """The space between MIM edges that holds a TopVia1 stack between two plates of other nets.

    A TopMetal1 leg leaves one plate and ends over a Metal5 tab of the facing unit. The tab keeps
    the Metal5 space from the near unit's plate, and the leg keeps the TopMetal1 space from the far
    unit's top plate.
    """
    sizes = stack_sizes()
    mim, metal5, top = unit_plates["MIM"], unit_plates["Metal5"], unit_plates["TopMetal1"]
    margin = mim.left - metal5.left                  # Metal5 beyond the MIM
    inset = min(top.left - mim.left, mim.right - top.right)
    reach = margin + kit.rule_dbu("Mn_b") + sizes["metal5_enclosure"] + sizes["via"] + sizes["top_enclosure"]
    needed = max(reach + kit.rule_dbu("TM1_b") - inset, reach + kit.deck_rule_dbu("MIM.e"),
                 2 * margin + kit.rule_dbu("Mn_b"), kit.deck_rule_dbu("MIM.b"))
    return kit.snap_up(needed * kit.DBU_UM)


def build(layout, size):
    """Draw the array in a new top cell and return its record.

    The units sit in rows and columns, each top plate on the net that size.top_nets gives and each
    bottom plate on the other net. A narrow unit with both plates on VSS closes each end of every row.
    Within a row, each unit's top plate reaches the bottom plate of a neighbour of the other top net
    through a TopVia1 in the gap between them, and neighbours of one top net are bridged plate to
    plate. Within a column, each unit's bottom plate reaches the top plate of the unit above it
    through a TopVia1.
    """
    size.validate()
    top = layout.create_cell(size.cell)
    side = f"{size.side}u"
    unit = pcell.pcell(layout, "cmim", w=side, l=side)
    unit_plates = plates(unit)
    sizes = stack_sizes()
    step = kit.grid_dbu()
    spacing = gap(unit_plates)
    mim = unit_plates["MIM"]
    dummy_um = size.dummy_width
    if size.span:
        # Widen the dummies to what the units and gaps leave of the row's span, a grid step short at most
        columns = len(size.top_nets[0])
        left = kit.dbu(size.span) - columns * mim.width() - (columns + 1) * spacing
        if left <= 2 * step:
            raise kit.KitError(f"{size.cell}: a row of {size.span:g} um leaves no room for its dummies")
        dummy_um = round(left // (2 * step) * step * kit.DBU_UM, 3)
    dummy = pcell.pcell(layout, "cmim", w=f"{dummy_um}u", l=side)
    dummy_plates = plates(dummy)
    pitch_x, pitch_y = mim.width() + spacing, mim.height() + spacing
    dummy_width = dummy_plates["MIM"].width()
    rows, columns = len(size.top_nets), len(size.top_nets[0])

    # Units, with the narrow dummies at both ends of each row
    first = dummy_width + spacing
    origins = {}
    for row in range(rows):
        y = row * pitch_y
        pcell.place(top, dummy, 0, y)
        for column in range(columns):
            origins[(column, row)] = (first + column * pitch_x, y)
            pcell.place(top, unit, *origins[(column, row)])
        pcell.place(top, dummy, first + (columns - 1) * pitch_x + mim.width() + spacing, y)

    def placed(column, row, name):
        x, y = origins[(column, row)]
        return unit_plates[name].moved(x, y)

    def nets(column, row):
        top_net = size.top_nets[row][column]
        return top_net, size.other(top_net)

    via, top_width, metal5_width = sizes["via"], sizes["top"], sizes["metal5"]

    def stack(leg_from, tab_from, via_box, net):
        """Draw a TopMetal1 leg from one plate, a Metal5 tab from another and the TopVia1 that joins them."""
        pcell.rectangle(top, "TopMetal1", leg_from)
        pcell.rectangle(top, "Metal5", tab_from)
        pcell.rectangle(top, "TopVia1", via_box)
        tabs.setdefault(net, []).append(tab_from)

    tabs = {}

    def bridge(column, row):
        """Join two neighbours of like plates: the top plates on TopMetal1, the bottom plates on Metal5 below it."""
        left_top, right_top = placed(column, row, "TopMetal1"), placed(column + 1, row, "TopMetal1")
        left_metal5, right_metal5 = placed(column, row, "Metal5"), placed(column + 1, row, "Metal5")
        middle = left_top.center().y // step * step
        top_net, bottom_net = nets(column, row)
        top_bar = db.Box(left_top.right - top_width, middle - top_width // 2 // step * step,
                         right_top.left + top_width, middle - top_width // 2 // step * step + top_width)
        pcell.rectangle(top, "TopMetal1", top_bar)
        bottom_bar = db.Box(left_metal5.right - step, middle - metal5_width // 2 // step * step,
                            right_metal5.left + step, middle - metal5_width // 2 // step * step + metal5_width)
        pcell.rectangle(top, "Metal5", bottom_bar)

    # Joins across each column gap: the left top plate to the right bottom plate, low, and the other way, high
    for row in range(rows):
        for column in range(columns - 1):
            if nets(column, row) == nets(column + 1, row):
                bridge(column, row)
                continue
            left_mim, right_mim = placed(column, row, "MIM"), placed(column + 1, row, "MIM")
            left_metal5, right_metal5 = placed(column, row, "Metal5"), placed(column + 1, row, "Metal5")
            left_top, right_top = placed(column, row, "TopMetal1"), placed(column + 1, row, "TopMetal1")
            middle = left_mim.center().y // step * step
            half = kit.rule_dbu("TM1_b") // 2 // step * step
            for rightward, low in ((True, middle - half - top_width), (False, middle + half)):
                # Centre the via in a leg of the least TopMetal1 width
                y = low + (top_width - via) // 2 // step * step
                tab_left = left_metal5.right + kit.rule_dbu("Mn_b")
                via_left = tab_left + sizes["metal5_enclosure"]
                if rightward:
                    via_box = db.Box(via_left, y, via_left + via, y + via)
                    leg = db.Box(left_top.right - top_width, low, via_box.right + sizes["top_enclosure"], low + top_width)
                    tab = db.Box(tab_left, via_box.bottom - sizes["metal5_enclosure"], right_metal5.left + step,
                                 via_box.top + sizes["metal5_enclosure"])
                    net = nets(column, row)[0]
                else:
                    via_right = right_metal5.left - kit.rule_dbu("Mn_b") - sizes["metal5_enclosure"]
                    via_box = db.Box(via_right - via, y, via_right, y + via)
                    leg = db.Box(via_box.left - sizes["top_enclosure"], low, right_top.left + top_width, low + top_width)
                    tab = db.Box(left_metal5.right - step, via_box.bottom - sizes["metal5_enclosure"],
                                 via_right + sizes["metal5_enclosure"], via_box.top + sizes["metal5_enclosure"])
                    net = nets(column + 1, row)[0]
                stack(leg, tab, via_box, net)

    # Joins across each row gap: a bottom plate to the top plate of the unit above it, in mid column
    for row in range(rows - 1):
        for column in range(columns):
            lower_metal5, upper_metal5 = placed(column, row, "Metal5"), placed(column, row + 1, "Metal5")
            lower_top, upper_top = placed(column, row, "TopMetal1"), placed(column, row + 1, "TopMetal1")
            x = (lower_top.center().x - via // 2) // step * step
            via_bottom = lower_top.top + kit.rule_dbu("TM1_b") + sizes["top_enclosure"]
            via_box = db.Box(x, via_bottom, x + via, via_bottom + via)
            left = x - (top_width - via) // 2 // step * step
            leg = db.Box(left, via_box.bottom - sizes["top_enclosure"], left + top_width, upper_top.bottom + top_width)
            tab = db.Box(x - sizes["metal5_enclosure"], lower_metal5.top - step, x + via + sizes["metal5_enclosure"],
                         via_box.top + sizes["metal5_enclosure"])
            if tab.top + kit.rule_dbu("Mn_b") > upper_metal5.bottom:
                raise kit.KitError(f"{size.cell}: the row gap is too small for its joins")
            stack(leg, tab, via_box, nets(column, row + 1)[0])

    # Dummies: both plates joined to a Metal5 strap outside each end of the rows, the straps joined below
    strap_width = metal5_width + 2 * kit.rule_dbu("TV1_c")
    dummy_metal5 = dummy_plates["Metal5"]
    dummy_top = dummy_plates["TopMetal1"]
    right_dummy_x = first + (columns - 1) * pitch_x + mim.width() + spacing
    # The bar runs along the plates' wide Metal5, so it keeps the wide-metal space (M5.f)
    bottom = dummy_metal5.bottom - kit.rule_dbu("Mn_f") - metal5_width
    strap_top = (rows - 1) * pitch_y + dummy_metal5.top
    straps = []
    for x, outward in ((0, -1), (right_dummy_x, 1)):
        edge = dummy_metal5.left + x if outward < 0 else dummy_metal5.right + x
        strap = db.Box(min(edge, edge + outward * strap_width), bottom, max(edge, edge + outward * strap_width), strap_top)
        pcell.rectangle(top, "Metal5", strap)
        straps.append(strap)
        for row in range(rows):
            plate = dummy_top.moved(x, row * pitch_y)
            centre = plate.center().y // step * step
            via_x = strap.left + kit.rule_dbu("TV1_c") if outward < 0 else strap.right - kit.rule_dbu("TV1_c") - via
            via_box = db.Box(via_x, centre - via // 2 // step * step, via_x + via, centre - via // 2 // step * step + via)
            if outward < 0:
                leg = db.Box(via_box.left - sizes["top_enclosure"], centre - top_width // 2 // step * step,
                             plate.left + top_width, centre - top_width // 2 // step * step + top_width)
            else:
                leg = db.Box(plate.right - top_width, centre - top_width // 2 // step * step,
                             via_box.right + sizes["top_enclosure"], centre - top_width // 2 // step * step + top_width)
            pcell.rectangle(top, "TopMetal1", leg)
            pcell.rectangle(top, "TopVia1", via_box)
    bar = db.Box(straps[0].left, bottom, straps[1].right, bottom + metal5_width)
    pcell.pin(top, "Metal5", size.dummy_net, bar)

    # Pins of one row: the lower Metal5 tab of each net's joins, where a via stack from below reaches it
    # between the plates. Both are the tab of a join to the right, so the two nets are reached alike, and
    # they lie in different gaps, as far apart as the row allows.
    pins = {}
    if rows == 1:
        if any(net not in tabs for net in size.nets):
            raise kit.KitError(f"{size.cell}: the row has no join of each net in a gap to take a pin")
        for net in size.nets:
            tab = min(tabs[net], key=lambda box: (box.bottom, box.left))
            pins[net] = ("Metal5", tab)
            pcell.pin(top, "Metal5", net, tab)

    # Pins of more rows: a TopMetal1 leg up out of the top plate of each net in the top row, the outermost one
    for column in range(columns if rows > 1 else 0):
        net = nets(column, rows - 1)[0]
        plate = placed(column, rows - 1, "TopMetal1")
        x = (plate.center().x - top_width // 2) // step * step
        leg = db.Box(x, plate.top - top_width, x + top_width,
                     (rows - 1) * pitch_y + unit_plates["Metal5"].top + kit.rule_dbu("TM1_b") + 2 * top_width)
        if net in pins:
            continue
        pcell.rectangle(top, "TopMetal1", leg)
        pin_box = db.Box(leg.left, leg.top - top_width, leg.right, leg.top)
        pcell.pin(top, "TopMetal1", net, pin_box)
        pins[net] = ("TopMetal1", pin_box)

    # Record
    # The rows of the record's order run from the top, as those of the other primitives do
    order = [["dummy"] + [f"CT_{net}" for net in row] + ["dummy"] for row in reversed(size.top_nets)]
    record = Primitive(cell=top.name, parameters={"side": size.side, "dummy_width": dummy_um,
                                                   "order": order, "gap_um": spacing * kit.DBU_UM})
    for net, (layer, box) in pins.items():
        record.pins.append(Pin(net, layer, box_um(box)))
    record.pins.append(Pin(size.dummy_net, "Metal5", box_um(bar)))
    units = {}
    for row in size.top_nets:
        for net in row:
            units[net] = units.get(net, 0) + 1
    for net, count in units.items():
        record.devices[f"CT_{net}"] = Device("cmim", count, {"T": net, "B": size.other(net)})
    record.groups.append(Group(name="timing_cap", kind="cmim_common_centroid",
                               devices={name: dict(device.nets) for name, device in record.devices.items()},
                               dummy_net=size.dummy_net, ring_net=size.dummy_net))
    return top, record


def box_um(box):
    return [round(value * kit.DBU_UM, 3) for value in (box.left, box.bottom, box.right, box.top)]
