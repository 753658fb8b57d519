"""SG13_dev PCell placement and drawing helpers."""

import klayout.db as db

from aeglay import kit


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    layout.technology_name = kit.TECHNOLOGY
    return layout


def library():
    found = db.Library.library_by_name(kit.PCELL_LIBRARY)
    if found is None:
        raise kit.KitError(
            f"PCell library {kit.PCELL_LIBRARY} is not loaded: run inside "
            f"'klayout -zz -r' with KLAYOUT_PATH={kit.klayout_path()}")
    return found


def pcell(layout, name, **parameters):
    """Create a variant of a SG13_dev PCell; every parameter is given as a string, such as '0.9u'."""
    declaration = library().layout().pcell_declaration(name)
    if declaration is None:
        raise kit.KitError(f"{kit.PCELL_LIBRARY} has no PCell '{name}'")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise kit.KitError(f"PCell '{name}' has no parameter {', '.join(unknown)}")
    variant = layout.create_cell(name, kit.PCELL_LIBRARY, {key: str(value) for key, value in parameters.items()})
    if variant is None:
        raise kit.KitError(f"PCell '{name}' could not be created with {parameters}")
    return variant


def place(parent, child, x, y):
    """Place a cell with its origin at (x, y) in database units."""
    for value in (x, y):
        if value % kit.grid_dbu():
            raise kit.KitError(f"placement {x}, {y} of {child.name} is off the grid")
    return parent.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


def layer_index(layout, name):
    number, datatype = kit.layer(name)
    return layout.layer(number, datatype)


def rectangle(cell, name, box):
    """Draw a box on a kit layer, refusing corners off the grid."""
    step = kit.grid_dbu()
    for value in (box.left, box.bottom, box.right, box.top):
        if value % step:
            raise kit.KitError(f"{name} box {box} in {cell.name} is off the grid")
    cell.shapes(layer_index(cell.layout(), name)).insert(box)


def pin(cell, metal, name, box):
    """Draw a port as metal, pin shape and a text label at its centre."""
    rectangle(cell, metal, box)
    rectangle(cell, metal + ".pin", box)
    centre = box.center()
    cell.shapes(layer_index(cell.layout(), metal + ".text")).insert(db.Text(name, db.Trans(centre.x, centre.y)))


def label(cell, metal, name, box):
    """Name the net of a metal shape with a text label at its centre, without a pin."""
    centre = box.center()
    step = kit.grid_dbu()
    cell.shapes(layer_index(cell.layout(), metal + ".text")).insert(
        db.Text(name, db.Trans(centre.x // step * step, centre.y // step * step)))


def via_array(cell, via, box, margin=None):
    """Fill a box with the most vias of a kit via layer that fit inside a margin."""
    size, space = {
        "Via1": (kit.rule_dbu("V1_a"), kit.rule_dbu("V1_b")),
        "Via2": (kit.rule_dbu("Vn_a"), kit.rule_dbu("Vn_b")),
        "Via3": (kit.rule_dbu("Vn_a"), kit.rule_dbu("Vn_b")),
        "Via4": (kit.rule_dbu("Vn_a"), kit.rule_dbu("Vn_b")),
        "Cont": (kit.rule_dbu("Cnt_a"), kit.rule_dbu("Cnt_b")),
    }[via]
    if margin is None:
        margin = kit.snap_up(0.1)
    columns = (box.width() - 2 * margin + space) // (size + space)
    rows = (box.height() - 2 * margin + space) // (size + space)
    if columns < 1 or rows < 1:
        raise kit.KitError(f"no {via} fits in {box} with a margin of {margin}")
    step = kit.grid_dbu()
    left = box.left + (box.width() - columns * size - (columns - 1) * space) // 2 // step * step
    bottom = box.bottom + (box.height() - rows * size - (rows - 1) * space) // 2 // step * step
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rectangle(cell, via, db.Box(x, y, x + size, y + size))
    return columns * rows


def terminals(cell, names):
    """Return the pin box of each named terminal of a kit PCell, found by its text label."""
    layout = cell.layout()
    text_layer = layer_index(layout, "TEXT.drawing")
    found = {}
    for metal in ("Metal1", "Metal2"):
        pins = list(cell.shapes(layer_index(layout, metal + ".pin")).each())
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text() or shape.text_string not in names:
                continue
            displacement = shape.text.trans.disp
            point = db.Point(displacement.x, displacement.y)
            for candidate in pins:
                if candidate.box.contains(point):
                    found.setdefault(shape.text_string, (metal, candidate.box))
    missing = [name for name in names if name not in found]
    if missing:
        raise kit.KitError(f"PCell {cell.name} shows no pin for {', '.join(missing)}")
    return found


def tracks(intervals, space):
    """Give each net a track, in the order given, the first whose last interval ends a space before its own.

    intervals maps a net to its (start, stop) along the track. Returns the track of each net and the count.
    """
    ends, chosen = [], {}
    for net, (start, stop) in intervals.items():
        for index, end in enumerate(ends):
            if end + space <= start:
                ends[index], chosen[net] = stop, index
                break
        else:
            chosen[net] = len(ends)
            ends.append(stop)
    return chosen, len(ends)
